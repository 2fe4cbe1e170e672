uvlo deck's measurement lines on table sources: the deck's VIN ramp and a vok that switches at known VIN
* VIN rises at 2.7 V/ms and falls at 0.7 V/0.27 ms; vok rises through 0.6 V where VIN = vrise and falls through it
* where VIN = vfall (2 ns edges centred on those instants).
.param vdd_aon=1.2 vrise=2.43 vfall=2.30
.param trise={vrise/2.7*1m} tfall={1.1m + (2.7 - vfall)/0.7*0.27m}
vvin vin 0 pwl(0 0 1m 2.7 1.1m 2.7 1.37m 2.0 1.5m 2.0)
vvok vok 0 pwl(0 0 {trise - 1n} 0 {trise + 1n} {vdd_aon} {tfall - 1n} {vdd_aon} {tfall + 1n} 0 1.5m 0)
.include ../../../benches/inc/uvlo_meas.sp
.tran 0.1u 1.5m 0 0.5u
.end
