* block bench lsup: ldo_lsup delays into 200 fF, static current, and output state on VIN ramps (10 us, 1 ms)
* A: steady supplies, in toggles (1 ns edges through 100 ohm): delays and static current
va vina 0 {vdd}
vaa vaona 0 {vdd_aon}
vina ina_s 0 pulse(0 {vdd_aon} 2u 1n 1n 2u 4u)
rina ina_s ina 100
xa vina vaona 0 ina outa outba 0 0 ldo_lsup
cla outa 0 200f
clb outba 0 200f
* B, C: VDDAON absent (0 through 1 ohm), in undefined (left to the 0 V supply), VIN ramps 10 us and 1 ms
vb vinb 0 pwl(0 0 10u {vdd})
xb vinb 0 0 0 outbb outbbb 0 0 ldo_lsup
clbb outbb 0 50f
clbbb outbbb 0 50f
vc vinc 0 pwl(0 0 1m {vdd})
xc vinc 0 0 0 outc outbc 0 0 ldo_lsup
clc outc 0 50f
clcb outbc 0 50f
* D, E: VDDAON up, in = 1 (D) and in = 0 (E), VIN ramps 10 us
vd vind 0 pwl(0 0 10u {vdd})
xd vind vaona 0 vaona outd outbd 0 0 ldo_lsup
cld outd 0 50f
vdd2 vind2 0 pwl(0 0 10u {vdd})
xe vind2 vaona 0 0 oute outbe 0 0 ldo_lsup
cle oute 0 50f
.meas tran tdr_rise trig v(ina) val='vdd_aon/2' rise=1 targ v(outa) val='vdd/2' rise=1
.meas tran tdr_fall trig v(ina) val='vdd_aon/2' fall=1 targ v(outa) val='vdd/2' fall=1
.meas tran tdb_fall trig v(ina) val='vdd_aon/2' rise=1 targ v(outba) val='vdd/2' fall=1
.meas tran tdb_rise trig v(ina) val='vdd_aon/2' fall=1 targ v(outba) val='vdd/2' rise=1
.meas tran delay_max_ns param='1e9*max(max(tdr_rise,tdr_fall),max(tdb_fall,tdb_rise))'
.meas tran iq_hi avg i(va) from=3u to=3.9u
.meas tran iq_lo avg i(va) from=5.1u to=5.9u
.meas tran lsup_iq_na param='1e9*max(abs(iq_hi),abs(iq_lo))'
.meas tran b_out_max max v(outbb) from=0 to=20u
.meas tran b_out_end find v(outbb) at=20u
.meas tran b_outb_end find v(outbbb) at=20u
.meas tran c_out_max max v(outc) from=0 to=1.05m
.meas tran c_outb_end find v(outbc) at=1.05m
.meas tran d_out_end find v(outd) at=20u
.meas tran e_out_end find v(oute) at=20u
.meas tran e_out_max max v(oute) from=0 to=20u
.tran 1n 1.05m 0 0.1u
.control
set num_threads=1
.endc
.end
