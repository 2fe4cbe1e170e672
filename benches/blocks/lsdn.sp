* block bench lsdn: ldo_lsdn delays (in 0/VIN with 1 ns edges through 100 ohm, 20 fF logic load), static current,
* and out with VIN absent (VIN = 0, in = 0, VDDAON up)
va vina 0 {vdd}
vaa vaona 0 {vdd_aon}
vin1 ina_s 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
rin1 ina_s ina 100
xa vina vaona 0 ina outa ldo_lsdn
cla outa 0 20f
* VIN absent
vab vaonb 0 {vdd_aon}
xb 0 vaonb 0 0 outb ldo_lsdn
.meas tran td_rise trig v(ina) val='vdd/2' rise=1 targ v(outa) val='vdd_aon/2' rise=1
.meas tran td_fall trig v(ina) val='vdd/2' fall=1 targ v(outa) val='vdd_aon/2' fall=1
.meas tran lsdn_delay_ns param='1e9*max(td_rise,td_fall)'
.meas tran iq_hi avg i(vaa) from=2u to=2.9u
.meas tran iq_lo avg i(vaa) from=3.5u to=4.9u
.meas tran lsdn_iq_na param='1e9*max(abs(iq_hi),abs(iq_lo))'
.meas tran out_hi find v(outa) at=2.9u
.meas tran out_lo find v(outa) at=4.9u
.meas tran out_vin_absent find v(outb) at=4.9u
.tran 0.1n 5u
.control
set num_threads=1
.endc
.end
