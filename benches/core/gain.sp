ductrim-ldo core alone: the error amplifier's DC gain at the calibration point
* The core by itself in its calibration state: cal_hb low (lag network open), ss held at VIN, inn at VREF 0.6 V,
* trim code 32 (balanced), out and dio each loaded by one latch input (5 fF). inp swept about 0.6 V: the gain is
* d(out - dio)/d(inp) where out = dio, the point the latch judges; the input where out = dio is the offset.
vvin vin 0 {vdd}
vvaon vddaon 0 {vdd_aon}
vinn inn 0 0.6
vinp inp 0 0.6
vss_ ss vin 0
vcal cal_hb 0 0
viss iss 0 0.6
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
dc vinp 0.58 0.62 0.0001
let d = v(out) - v(dio)
let g = deriv(d)/deriv(v(inp))
meas dc vbal find v(inp) when d=0
meas dc gain find g when d=0
let os = (vbal - 0.6)*1000
echo "gain = $&gain"
echo "offset_mv = $&os"
.endc
.end
