ductrim-ldo saturation margins: the error amplifier, trim DAC and bias at their operating points (schematic leaves)
* Schematic leaves, not the drawn ldo_core: extraction renumbers its devices. The buffer's current source is judged
* at 10 mA only: with no load it drops into triode by design, as the pass gate rises to within 0.2 V of VIN hot
.include inc/run_ties.sp
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xtie vddaon 0 on cal0 ssh0 ssr0 stb t0 t1 t2 t3 t4 t5 run_ties
* --- cal, ssh and ssr from a bench source through a kit buffer (altered between operating points)
vcal cal_s 0 0
xbcal cal cal_s vddaon 0 sg13g2_buf_1
xbssh ssh cal_s vddaon 0 sg13g2_buf_1
vssr ssr_s 0 0
xbssr ssr ssr_s vddaon 0 sg13g2_buf_1
xls_on vin vddaon 0 on on_h on_hb 0 0 ldo_lsup
xls_cal vin vddaon 0 cal cal_h cal_hb 0 0 ldo_lsup
xls_ssh vin vddaon 0 ssh ssh_h ssh_hb 0 0 ldo_lsup
xls_ssr vin vddaon 0 ssr ssr_h ssr_hb 0 0 ldo_lsup
* --- the core's leaves, as ldo_core joins them
xbias vin 0 on_h pb pc nb nc iss idac ldo_bias
xota vin 0 inp vref ss out dio fold_d fold_o pb pc nb nc cal_hb ldo_ota
xdac vddaon 0 fold_d fold_o idac t0 t1 t2 t3 t4 t5 ldo_trimdac
* --- the rest of the loop, as in ldo_top
xdiv vout fb 0 ldo_divider
xinsel vin 0 fb vref inp cal_h cal_hb ldo_insel
xbuf vin 0 out gate pb cal_h cal_hb vin ldo_buffer
xpass vin gate vout ldo_pass
xbleed vin vout 0 pb ldo_bleed
xss vin 0 ss iss ssh_hb ssr_h ldo_softstart
cout vout 0 1u
iload vout 0 0
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
* --- devices that must be saturated: amplifier tail, pair, folding sinks and cascodes, mirror and cascodes; the
* DAC's fixed unit and one unit of each bit; the bias's copies that feed the blocks; the buffer's current source
let pt = 0
while pt < 3
  if pt = 0
    alter iload dc = 0
  end
  if pt = 1
    alter iload dc = 0.01
  end
  if pt = 2
    alter iload dc = 0
    let vaon = v(vaon_s)
    alter vcal dc = $&vaon
  end
  op
  let m = vector(26)
  let m[0] = @n.xota.xt1.nsg13_hv_pmos[vsat]
  let m[1] = @n.xota.xp1.nsg13_hv_pmos[vsat]
  let m[2] = @n.xota.xp2.nsg13_hv_pmos[vsat]
  let m[3] = @n.xota.xn1.nsg13_hv_nmos[vsat]
  let m[4] = @n.xota.xn2.nsg13_hv_nmos[vsat]
  let m[5] = @n.xota.xn3.nsg13_hv_nmos[vsat]
  let m[6] = @n.xota.xn4.nsg13_hv_nmos[vsat]
  let m[7] = @n.xota.xm1.nsg13_hv_pmos[vsat]
  let m[8] = @n.xota.xm2.nsg13_hv_pmos[vsat]
  let m[9] = @n.xota.xm1c.nsg13_hv_pmos[vsat]
  let m[10] = @n.xota.xm2c.nsg13_hv_pmos[vsat]
  let m[11] = @n.xdac.xu_fix.nsg13_hv_nmos[vsat]
  let m[12] = @n.xdac.xu0_0.nsg13_hv_nmos[vsat]
  let m[13] = @n.xdac.xu1_0.nsg13_hv_nmos[vsat]
  let m[14] = @n.xdac.xu2_0.nsg13_hv_nmos[vsat]
  let m[15] = @n.xdac.xu3_0.nsg13_hv_nmos[vsat]
  let m[16] = @n.xdac.xu4_0.nsg13_hv_nmos[vsat]
  let m[17] = @n.xdac.xu5_0.nsg13_hv_nmos[vsat]
  let m[18] = @n.xbias.xna.nsg13_hv_nmos[vsat]
  let m[19] = @n.xbias.xpbn.nsg13_hv_nmos[vsat]
  let m[20] = @n.xbias.xpcn.nsg13_hv_nmos[vsat]
  let m[21] = @n.xbias.xncp.nsg13_hv_pmos[vsat]
  let m[22] = @n.xbias.xdp.nsg13_hv_pmos[vsat]
  let m[23] = @n.xbias.xdc.nsg13_hv_pmos[vsat]
  let m[24] = @n.xbias.xpcm.nsg13_hv_nmos[vsat]
  let m[25] = @n.xbuf.xsrc.nsg13_hv_pmos[vsat]
  if pt <> 1
    let m[25] = 1
  end
  let low = 1e3*vecmin(m)
  let od = v(out) - v(dio)
  echo "point $&pt: out - dio = $&od V, smallest margin $&low mV"
  print v(vin) v(out) v(dio) v(fold_d) v(fold_o) v(xota.s1) v(xota.md) v(pc) v(nc) v(nb) v(pb) v(gate) v(xdac.u0) v(xdac.tp0)
  print m
  if pt = 0
    set sat_run0 = $&low
  end
  if pt = 1
    set sat_run10 = $&low
  end
  if pt = 2
    set sat_cal = $&low
  end
  let pt = pt + 1
end
let pts = vector(3)
let pts[0] = $sat_run0
let pts[1] = $sat_run10
let pts[2] = $sat_cal
let sat_min_mv = vecmin(pts)
echo "sat_run0_mv = $sat_run0"
echo "sat_run10_mv = $sat_run10"
echo "sat_cal_mv = $sat_cal"
echo "sat_min_mv = $&sat_min_mv"
.endc
.end
