ductrim-ldo loop gain: Middlebrook double injection at the feedback node, in regulation (RUN, trim code 32)
* The macro's FB and FBS pins are joined here through the injection source vinj (params iload, esr)
.include ../spice/ldo_top.sp
.include ../spice/ldo_core.sp
.include inc/run_ties.sp
.param iload=0.01 esr=0.01
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fbs ldo_top
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbcmp cmpb cmp vddaon 0 sg13g2_buf_1
xbvok vokb vok vddaon 0 sg13g2_buf_1
* --- injection
vinj fbs fb dc 0 ac 0
iinj 0 fb dc 0 ac 0
* --- output: 1 uF with ESR and 0.5 nH, and the load
lesl vout c1 0.5n
resr c1 c2 {esr}
cout c2 0 1u
iload vout 0 {iload}
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 10 100meg
let tv = -v(fb)/v(fbs)
wrdata loop_v.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 100meg
let ix = -i(vinj)
let ti = (1 - ix)/ix
wrdata loop_i.dat ti
.endc
.end
