* block bench uvlo: ldo_uvlo thresholds on a slow VIN ramp (0 to 2.7 V at 2.7 V/ms, then down at the same rate),
* vok on a 10 us ramp, supply current at VIN = {vdd} (on_h high, on_h low), vok with no bias current, vok before
* and after VREF is taken away.
* pb as ldo_bias makes it: a diode-connected sg13_hv_pmos w=2u l=4u from VIN fed by a 1 uA sink (bench only:
* a source with a 0.1 V compliance knee so that it stops sinking when VIN is too low to feed it).
* vref 0.6 V through 1 kohm. on_h follows VIN (it comes from an ldo_lsup output).
* A: slow ramp up and down
va vina 0 pwl(0 0 1m 2.7 1.1m 2.7 1.37m 2.0 1.5m 2.0)
xpra pba pba vina vina sg13_hv_pmos w=2u l=4u
bia pba 0 i='1u*tanh(max(v(pba),0)/0.1)'
vrefa vrefs 0 0.6
rrefa vrefs vref 1k
xa vina 0 vref vina pba voka bka ldo_uvlo
cla voka 0 20f
* B: 10 us ramp to {vdd}
vb vinb 0 pwl(0 0 10u {vdd})
xprb pbb pbb vinb vinb sg13_hv_pmos w=2u l=4u
bib pbb 0 i='1u*tanh(max(v(pbb),0)/0.1)'
xb vinb 0 vref vinb pbb vokb bkb ldo_uvlo
clb vokb 0 20f
* C: steady VIN = {vdd}, on_h high: current of the block alone (its own supply vc)
vcb vincb 0 {vdd}
xprc pbc pbc vincb vincb sg13_hv_pmos w=2u l=4u
bic pbc 0 i='1u*tanh(max(v(pbc),0)/0.1)'
vc vinc 0 {vdd}
xc vinc 0 vref vinc pbc vokc bkc ldo_uvlo
clc vokc 0 20f
* D: steady VIN, on_h low (bias still present): no current, vok low
vdb vindb 0 {vdd}
xprd pbd pbd vindb vindb sg13_hv_pmos w=2u l=4u
bid pbd 0 i='1u*tanh(max(v(pbd),0)/0.1)'
vd vind 0 {vdd}
xd vind 0 vref 0 pbd vokd bkd ldo_uvlo
cld vokd 0 20f
* E: steady VIN, on_h high, no current from the bias (diode without its sink)
ve vine 0 {vdd}
xpre pbe pbe vine vine sg13_hv_pmos w=2u l=4u
xe vine 0 vref vine pbe voke bke ldo_uvlo
cle voke 0 20f
* F: steady VIN, on_h high, bias current there, VREF 0.6 V taken away at 10-20 us: vok falls and stays low. (With
* VREF at 0 V from t = 0 the operating point of the whole deck failed at slow_cold; the uvlo bench holds that case.)
vfb vinfb 0 {vdd}
xprf pbf pbf vinfb vinfb sg13_hv_pmos w=2u l=4u
bif pbf 0 i='1u*tanh(max(v(pbf),0)/0.1)'
vref0 vref0s 0 pwl(0 0.6 10u 0.6 20u 0)
rref0 vref0s vref0 1k
vf vinf 0 {vdd}
xf vinf 0 vref0 vinf pbf vokf bkf ldo_uvlo
clf vokf 0 20f
.meas tran vth_rise find v(vina) when v(voka)=1.0 rise=1
.meas tran vth_fall find v(vina) when v(voka)=1.0 fall=1
.meas tran hyst_mv param='1000*(vth_rise-vth_fall)'
.meas tran t_vok_10us_ramp when v(vokb)=1.0 rise=1
.meas tran vin_at_vok_10us find v(vinb) when v(vokb)=1.0 rise=1
.meas tran ic avg i(vc) from=1.3m to=1.5m
.meas tran uvlo_iq_ua param='-1e6*ic'
.meas tran id avg i(vd) from=1.3m to=1.5m
.meas tran uvlo_iq_off_na param='-1e9*id'
.meas tran vok_on_low find v(vokd) at=1.5m
.meas tran vok_no_bias find v(voke) at=1.5m
.meas tran vok_vref_there find v(vokf) at=9u
.meas tran vok_vref_lost find v(vokf) at=1.5m
.meas tran vok_max_below_2v max v(voka) from=0 to=0.74m
.tran 0.1u 1.5m 0 1u
.control
set num_threads=1
.endc
.end
