* block bench insel: ldo_insel. Ron of each switch (1 uA forced through it, 0.6 V passed, gate at VIN), and the charge
* injection on inp (0.3 pF, a PMOS input gate) when cal_h/cal_hb swap (gates from a real ldo_lsup):
* vref 0.6 V through 1 kohm, fb 0.6 V through the divider's Thevenin 80 kohm. fb is set 0 V apart from vref so
* the step on inp is injection alone.
* A: Ron
va vina 0 {vdd}
vra vra 0 0.6
xa vina 0 fba vra inpa vina 0 ldo_insel
ia inpa 0 1u
vrb vrb 0 0.6
xb vina 0 vrb fbb inpb 0 vina ldo_insel
ib inpb 0 1u
* B: injection
vc vinc 0 {vdd}
vaon vaon 0 {vdd_aon}
vcal cals 0 pwl(0 {vdd_aon} 2u {vdd_aon} 2.001u 0 4u 0 4.001u {vdd_aon})
rcal cals cal 100
xls vinc vaon 0 cal cal_h cal_hb 0 0 ldo_lsup
vref vrefs 0 0.6
rref vrefs vref 1k
vfb fbs 0 0.6
rfb fbs fb 80k
xc vinc 0 fb vref inp cal_h cal_hb ldo_insel
cin inp 0 0.3p
.meas tran va1 find v(inpa) at=1u
.meas tran ron_ref_kohm param='(0.6-va1)/1u/1000'
.meas tran vb1 find v(inpb) at=1u
.meas tran ron_fb_kohm param='(0.6-vb1)/1u/1000'
.meas tran inj_max_mv max v(dev) from=1.9u to=5u
.meas tran inj_min_mv min v(dev) from=1.9u to=5u
.meas tran settle_fb when v(adev)=0.1 fall=last from=2u to=3.9u
.meas tran inj_set_fb_ns param='(settle_fb-2u)*1e9'
.meas tran settle_ref when v(adev)=0.1 fall=last from=4u to=6u
.meas tran inj_set_ref_ns param='(settle_ref-4u)*1e9'
bdev dev 0 v='1000*(v(inp)-0.6)'
badev adev 0 v='abs(1000*(v(inp)-0.6))'
.tran 0.2n 6u 0 10n
.control
set num_threads=1
.endc
.end
