imax deck's measurement lines on a behavioural source: VOUT over load as a table
* VOUT is scale*1.2 V at no load and falls through 98% of that first at 176 mA (between the 100 and 200 mA points);
* with dip=1 it recovers above 98% and falls through it again at 322 mA; with flat=1 it never falls.
.param dip=1 flat=0 scale=1
vm s vout 0
bs s 0 v = scale*(flat ? 1.2 : (dip ? pwl(i(vm), 0,1.2, 0.1,1.195, 0.2,1.17, 0.3,1.19, 0.6,1.0) : pwl(i(vm), 0,1.2, 0.1,1.195, 0.2,1.17, 0.6,1.0)))
iload vout 0 0
.control
.include ../../../benches/inc/imax_meas.sp
.endc
.end
