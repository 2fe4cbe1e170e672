ductrim-ldo UVLO thresholds: DC sweeps of VIN up and down, then of VREF at the corner's VIN
* The UVLO with the real bias (ldo_bias, enabled: on_h follows VIN as when the logic has set "on") and VREF 0.6 V
* through 1 kohm; the bias's outputs and vok loaded as in ldo_top. Prints rise_v and fall_v (VIN where vok crosses
* VDDAON/2 going up and down), hyst_mv, vref_th_v (VREF where vok rises, VIN at the corner's value) and
* vref_off_vok (vok with VREF at 0 V).
* Calibration must not start below 2.40 V, where the amplifier lacks headroom, nor without VREF.
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xbias vin 0 vin pb pc nb nc iss idac ldo_bias
* idac into the trim DAC's input diodes (28 units of 0.5u/8u), iss into the soft-start
xdiode idac idac 0 0 sg13_hv_nmos w=14u l=8u
xss vin 0 ss iss vin vin ldo_softstart
xuvlo vin 0 vref vin pb vok_h bk ldo_uvlo
xls vin vddaon 0 vok_h vok ldo_lsdn
* the logic's input
xbvok vokb vok vddaon 0 sg13g2_buf_1
* rshunt: without it, 2 of 30 mismatch seeds at slow_cold lost the DC solution at the rising threshold's jump
* (at the bias's HBT), and every later sweep with it
.option rshunt=1e12
.control
set num_threads=1
.include inc/uvlo_meas.sp
.endc
.end
