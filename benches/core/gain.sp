ductrim-ldo core alone: the error amplifier's DC gain at the calibration point
* The core by itself in its calibration state: cal_hb low (lag network open), ss held at VIN, inn at VREF 0.6 V,
* trim code 32 (balanced), out and dio each loaded by one latch input (5 fF). inp swept about 0.6 V; writes
* core_gain.dat and core_gain.par, and ldomeas (post core_gain) prints the gain d(out - dio)/d(inp) where out = dio,
* the point the latch judges, and the input offset there.
.param vref=0.6
* --- supplies and inputs through real source impedances: VIN 0.1 ohm, VDDAON 1 ohm, VREF (inn) and the swept inp
* 1 kohm each, the controls and the code 1 kohm each (gates: no DC current flows in any of them)
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
vinn inn_s 0 {vref}
rinn inn_s inn 1k
vinp inp_s 0 {vref}
rinp inp_s inp 1k
ron vin on_h 1k
vcal cal_s 0 0
rcal cal_s cal_hb 1k
vtlo tlo 0 0
rt0 tlo t0 1k
rt1 tlo t1 1k
rt2 tlo t2 1k
rt3 tlo t3 1k
rt4 tlo t4 1k
rt5 vddaon t5 1k
* --- ss held at VIN and iss joined to it, as in ldo_top while calibrating: the soft-start's PMOS switch (its gate
* low) and its poly link
xsh ss 0 vin vin sg13_hv_pmos w=1u l=1u
xrj iss ss 0 rppd w=2u l=1u
xcore vin 0 vddaon on_h cal_hb inp inn ss out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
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
