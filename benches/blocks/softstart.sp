* block bench softstart: ldo_softstart. ssh_hb low (ss held at VIN) 0-10 us, then PREP (ssr_h high, ss to 0) 10-11 us,
* then both inactive: ss ramps on iss from the real bias (ldo_bias enabled, its idac into a diode as the trim DAC
* loads it), probed by vpiss. Second instance: switches off, ss forced to 0.6 V, iss open: the forcing source reads
* the switches' net leakage.
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
xbias vin 0 vin pb pc nb nc iss_b idac ldo_bias
xdiode idac idac 0 0 sg13_hv_nmos w=14u l=8u
vpiss iss_b iss 0
vh hs 0 pwl(0 0 10u 0 10.001u {vdd})
rh hs ssh_hb 100
vr rs 0 pwl(0 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0)
rr rs ssr_h 100
xdut vin 0 ss iss ssh_hb ssr_h ldo_softstart
* leakage instance
vl vinl 0 {vdd}
vf ssl 0 0.6
xl vinl 0 ssl ssl vinl 0 ldo_softstart
.meas tran ss_held find v(ss) at=9.9u
.meas tran ss_reset find v(ss) at=11u
.meas tran t06 when v(ss)=0.6 rise=1 from=11.01u
.meas tran ramp_0p6_us param='(t06-11u)*1e6'
* iss over 12-30 us, inside the ramp to 0.6 V at every corner (33-52 us): the mean that charges the ramp capacitor
.meas tran iss_ramp avg i(vpiss) from=12u to=30u
.meas tran iss_na param='iss_ramp*1e9'
.meas tran c_ramp_pf param='iss_ramp*(t06-11u)/0.6*1e12'
.meas tran t03 when v(ss)=0.3 rise=1 from=11.01u
.meas tran ramp_0p3_us param='(t03-11u)*1e6'
.meas tran ileak avg i(vf) from=100u to=120u
.meas tran leak_pa param='ileak*1e12'
.meas tran leak_effect_pct param='100*ileak/iss_ramp'
.tran 10n 120u 0 0.5u
.control
set num_threads=1
.endc
.end
