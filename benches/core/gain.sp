ductrim-ldo core alone: the error amplifier's DC gain at the calibration point
* The core by itself in its calibration state: cal_hb low (lag network open), ss held at VIN, inn at VREF 0.6 V,
* trim code 32 (balanced), out and dio each loaded by one latch input (5 fF). inp swept about 0.6 V; writes
* core_gain.dat and core_gain.par, and ldomeas (post core_gain) prints the gain d(out - dio)/d(inp) where out = dio,
* the point the latch judges, and the input offset there.
.param vref=0.6
vvin vin 0 {vdd}
vvaon vddaon 0 {vdd_aon}
vinn inn 0 {vref}
vinp inp 0 {vref}
vss_ ss vin 0
vcal cal_hb 0 0
viss iss 0 {vref}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd_aon}
xcore vin 0 vddaon vin cal_hb inp inn ss out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
cout out 0 5f
cdio dio 0 5f
* The extracted HBT runs with self-heating (the layout carries no selft=0): without a shunt on every node its
* operating point stalls at the sweep's first point.
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vinp 0.58 0.62 0.0001
wrdata core_gain.dat v(inp) v(out) v(dio)
let vr = v(inn)[0]
echo "vref = $&vr" > core_gain.par
.endc
.end
