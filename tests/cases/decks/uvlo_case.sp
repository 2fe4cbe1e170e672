uvlo deck's measurement lines on a behavioural comparator with known thresholds
* vok = VDDAON when VIN is above vth and VREF above vrth, else 0; vth is vrise while vok is low and vfall while it
* is high, so a DC sweep that starts from the point before follows the branch it is on: up, vok rises at vrise;
* down from 2.7 V, it falls at vfall. The thresholds sit halfway between the sweeps' points (2 mV steps in VIN from
* 2.2 V, 5 mV in VREF from 0), where a crossing at VDDAON/2 is read exactly.
.param vdd_aon=1.2 vrise=2.431 vfall=2.301 vrth=0.4525
vvin vin 0 3.3
vvref vref 0 0.6
vvaon vddaon 0 {vdd_aon}
bvok vok 0 v = (v(vin) > (v(vok) > {vdd_aon/2} ? {vfall} : {vrise})) && (v(vref) > {vrth}) ? {vdd_aon} : 0
rvok vok 0 1meg
.control
.include ../../../benches/inc/uvlo_meas.sp
.endc
.end
