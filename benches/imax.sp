ductrim-ldo output current capability: the load at which VOUT has fallen 2% (RUN, trim code 32)
* The pass must deliver at least 45 mA at slow_cold with VIN 2.5 V (soft-start inrush plus full load), with its
* gate at the buffer's lowest level. DC sweep of a current sink 0 to 600 mA; prints imax_ma, the load at which VOUT
* has fallen 2% below its no-load value (out at its floor: the loop is out of gate drive).
.include ../spice/ldo_top.sp
.include ../spice/ldo_core.sp
.include inc/run_ties.sp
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
resr vout c2 0.1
cout c2 0 1u
iload vout 0 0
.option rshunt=1e12
.control
set num_threads=1
.include inc/imax_meas.sp
.endc
.end
