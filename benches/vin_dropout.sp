ductrim-ldo VIN dropout in RUN: VIN to 0 V for 0.5 us and back, VDDAON up, the logic's outputs held in RUN
* The logic's outputs from tie cells on VDDAON: the worst case, a logic that never saw the dropout (its vok
* synchroniser needs 1-1.5 us), so only the macro's own VIN side can hold the pass off while the bias restarts.
* The run starts from the operating point in RUN, VIN up.
.include ../spice/ldo_top.sp
.include ../spice/ldo_core.sp
.include inc/run_ties.sp
* --- load (120 ohm: 10 mA; 1e9: none); VIN falls at tdip in tedge, stays at 0 V for dlen, returns in tedge
.param rload=120 tdip=20u dlen=0.5u tedge=0.2u
.param tstop={tdip + 60u}
.csparam tstop={tstop}
.csparam tdip={tdip}
vvin vin_s 0 pwl(0 {vdd} {tdip} {vdd} {tdip + tedge} 0 {tdip + tedge + dlen} 0 {tdip + 2 * tedge + dlen} {vdd})
rvin vin_s vin 0.1
lcin vin cin1 1n
rcin cin1 cin2 0.01
cin cin2 0 1u
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xldo vin 0 vref vpin vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb ldo_top
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbcmp cmpb cmp vddaon 0 sg13g2_buf_1
xbvok vokb vok vddaon 0 sg13g2_buf_1
* --- output pin, 1 uF with 10 mohm ESR and 0.5 nH, the load
vpin vpin vout 0
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u
rl vout 0 {rload}

.option method=gear reltol=1e-4 rshunt=1e12
.save v(vin) v(vout) v(xldo.gate)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20n $&tstop 0 100n
wrdata vin_dropout.dat v(vin) v(vout) v(xldo.gate)
echo "t_stop = $&tstop" > vin_dropout.par
echo "t_dip = $&tdip" >> vin_dropout.par
.endc
.end
