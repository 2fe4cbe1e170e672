ductrim-ldo UVLO thresholds on a slow VIN ramp: 2.2 to 2.7 V and back down, each way in {tramp}
* The circuit of benches/uvlo.sp (real bias, VREF 0.6 V through 1 kohm, loads as in ldo_top) in a transient, to
* hold its DC sweeps against: the comparator's delay moves each threshold by the ramp's rate times that delay.
* Prints rise_v, fall_v (VIN where vok crosses VDDAON/2 going up and down) and hyst_mv.
.param tramp=10m
vvin vin_s 0 pwl(0 2.2 {tramp} 2.7 {1.02*tramp} 2.7 {2.02*tramp} 2.2)
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xbias vin 0 vin pb pc nb nc iss idac ldo_bias
xdiode idac idac 0 0 sg13_hv_nmos w=14u l=8u
xss vin 0 ss iss vin vin ldo_softstart
xuvlo vin 0 vref vin pb vok_h bk ldo_uvlo
xls vin vddaon 0 vok_h vok ldo_lsdn
xbvok vokb vok vddaon 0 sg13g2_buf_1
.option method=gear rshunt=1e12
.meas tran rise_v find v(vin) when v(vok)={vdd_aon/2} rise=1
.meas tran fall_v find v(vin) when v(vok)={vdd_aon/2} fall=1
.meas tran hyst_mv param='1000*(rise_v-fall_v)'
.save v(vin) v(vok)
.tran {tramp/5000} {2.02*tramp} 0 {tramp/2000}
.control
set num_threads=1
.endc
.end
