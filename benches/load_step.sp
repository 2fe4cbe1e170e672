ductrim-ldo load step: VOUT undershoot for a 0 to 10 mA step with 1 us edges, in regulation (RUN, trim code 32)
* Writes load_step.dat and load_step.par for ldomeas.
.include ../spice/ldo_top.sp
.include ../spice/ldo_core.sp
.include inc/run_ties.sp
.param tstep=20u
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb ldo_top
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbcmp cmpb cmp vddaon 0 sg13g2_buf_1
xbvok vokb vok vddaon 0 sg13g2_buf_1
lesl vout c1 0.5n
resr c1 c2 0.1
cout c2 0 1u
* the load: a current sink stepping 0 -> 10 mA with a 1 us edge at tstep, back at tstep + 40 us
iload vout 0 pwl(0 0 {tstep} 0 {tstep+1u} 10m {tstep+40u} 10m {tstep+41u} 0)
.option method=gear
.option rshunt=1e12
.control
set num_threads=1
save v(vout)
tran 10n 80u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata load_step.dat v(vout)
let ts = 20e-6
echo "t_step = $&ts" > load_step.par
.endc
.end
