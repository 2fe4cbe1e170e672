ductrim-ldo UVLO thresholds: VIN ramped 0 to 2.7 V in 1 ms, held, then down to 2.0 V at the same rate
* The UVLO with the real bias (ldo_bias, enabled: on_h follows VIN as when the logic has set "on") and VREF 0.6 V
* through 1 kohm. Prints rise_v and fall_v (VIN where vok_h crosses VIN/2 going up and down) and hyst_mv.
* Calibration must not start below 2.40 V, where the amplifier lacks headroom.
vvin vin_s 0 pwl(0 0 1m 2.7 1.1m 2.7 1.37m 2.0 1.5m 2.0)
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
xbias vin 0 vin pb pc nb nc iss idac ldo_bias
xdiode idac idac 0 0 sg13_hv_nmos w=14u l=8u
xuvlo vin 0 vref vin pb vok_h ldo_uvlo
xls vin vddaon 0 vok_h vok ldo_lsdn
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
.option method=gear
.include inc/uvlo_meas.sp
.tran 0.1u 1.5m 0 0.5u
.control
set num_threads=1
.endc
.end
