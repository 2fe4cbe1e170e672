* --- thresholds on VIN where vok crosses VDDAON/2
.meas tran rise_v find v(vin) when v(vok)={vdd_aon/2} rise=1
.meas tran fall_v find v(vin) when v(vok)={vdd_aon/2} fall=1
.meas tran hyst_mv param='1000*(rise_v-fall_v)'
