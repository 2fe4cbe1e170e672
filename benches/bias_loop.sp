ductrim-ldo bias loops: the Vbe/R loop's gain at xm1's gate and the beta multiplier's DC loop gain (RUN, 10 mA)
* Filled in and run by ldomeas.bias_loop in the run folder; the fields between at-signs are its. Schematic leaves:
* the core is spice/ldo_core.sp on ldomeas.bias_loop's copy of ldo_bias, whose loops are opened by 0 V sources (vlb
* and ilb at xm1's gate, vlbb at the xpb gates), each at AC 0 but in its own analysis.
.include @HEADER@
.include @NETLIST@
.include @BIAS@
.include @CORE@
.include @TOP@
.include @TIES@
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb ldo_top
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbcmp cmpb cmp vddaon 0 sg13g2_buf_1
xbvok vokb vok vddaon 0 sg13g2_buf_1
* --- output: 1 uF, 10 mohm ESR, 0.5 nH, and 10 mA
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u
iload vout 0 10m
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* --- Vbe/R loop: voltage, then current injection at xm1's gate (signs as in benches/loop.sp)
alter v.xldo.xcore.xbias.vlb acmag=1
ac dec 20 10 1g
let tv = -v(xldo.xcore.xbias.qb)/v(xldo.xcore.xbias.lbx)
wrdata bias_loop_v.dat tv
alter v.xldo.xcore.xbias.vlb acmag=0
alter @i.xldo.xcore.xbias.ilb[acmag]=1
ac dec 20 10 1g
let ix = -i(v.xldo.xcore.xbias.vlb)
let ti = (1 - ix)/ix
wrdata bias_loop_i.dat ti
* --- beta multiplier: the return at pa over the drive at the xpb gates (positive feedback: in phase)
alter @i.xldo.xcore.xbias.ilb[acmag]=0
alter v.xldo.xcore.xbias.vlbb acmag=1
ac dec 5 1 1k
let lbeta = v(xldo.xcore.xbias.pa)/v(xldo.xcore.xbias.lbg)
wrdata beta_loop.dat lbeta
* --- the beta multiplier's operating point (the analyses' own), for its loop gain (docs/bias_loops.md)
print @n.xldo.xcore.xbias.xpa.nsg13_hv_pmos[ids] @n.xldo.xcore.xbias.xpa.nsg13_hv_pmos[gm] @n.xldo.xcore.xbias.xpa.nsg13_hv_pmos[gds] @n.xldo.xcore.xbias.xpa.nsg13_hv_pmos[vgs]
print @n.xldo.xcore.xbias.xpb1.nsg13_hv_pmos[ids] @n.xldo.xcore.xbias.xpb1.nsg13_hv_pmos[gm] @n.xldo.xcore.xbias.xpb1.nsg13_hv_pmos[gds] @n.xldo.xcore.xbias.xpb1.nsg13_hv_pmos[vgs]
print @n.xldo.xcore.xbias.xna.nsg13_hv_nmos[ids] @n.xldo.xcore.xbias.xna.nsg13_hv_nmos[gm] @n.xldo.xcore.xbias.xna.nsg13_hv_nmos[gds] @n.xldo.xcore.xbias.xna.nsg13_hv_nmos[vgs]
print @n.xldo.xcore.xbias.xnb.nsg13_hv_nmos[ids] @n.xldo.xcore.xbias.xnb.nsg13_hv_nmos[gm] @n.xldo.xcore.xbias.xnb.nsg13_hv_nmos[gds] @n.xldo.xcore.xbias.xnb.nsg13_hv_nmos[vgs]
.endc
.end
