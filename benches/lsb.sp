ductrim-ldo trim step: the DAC's LSB at the OTA input over temperature at this corner's process
* The LSB must hold within +-10% over temperature: the frozen correction drifts with it
.include ../spice/ldo_core.sp
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=0
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
vinp inp_s 0 0.6
rinp inp_s inp 2k                 ; the input selector's on-resistance
* trim bits from the always-on domain through kit buffers
vb0 b0s 0 {b0*vdd_aon}
vb1 b1s 0 {b1*vdd_aon}
vb2 b2s 0 {b2*vdd_aon}
vb3 b3s 0 {b3*vdd_aon}
vb4 b4s 0 {b4*vdd_aon}
vb5 b5s 0 {b5*vdd_aon}
xbt0 t0 b0s vddaon 0 sg13g2_buf_1
xbt1 t1 b1s vddaon 0 sg13g2_buf_1
xbt2 t2 b2s vddaon 0 sg13g2_buf_1
xbt3 t3 b3s vddaon 0 sg13g2_buf_1
xbt4 t4 b4s vddaon 0 sg13g2_buf_1
xbt5 t5 b5s vddaon 0 sg13g2_buf_1
xcore vin 0 vddaon vin 0 inp vref vin out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
xbuf vin 0 out gate pb vin 0 vin ldo_buffer
xpass vin gate vout ldo_pass
rl vout 0 1meg
xlatch vin 0 out dio 0 q ldo_latch
xss vin 0 ss iss 0 0 ldo_softstart
.option rshunt=1e12
.control
set num_threads=1
.include inc/lsb_meas.sp
.endc
.end
