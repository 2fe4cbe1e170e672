ductrim-ldo bias start-up: the beta-multiplier bias and its Vbe/R loop from a VIN ramp, or enabled with VIN up
* pb carries the loads it has in ldo_top; on is stepped at ton with VIN up for a re-enable (params tramp, ton)
* Schematic leaves, not the drawn ldo_core: the branch and kicker probes name devices, which extraction renumbers
.param tramp=10u ton=0
vvin vin_s 0 pwl(0 0 {tramp} {vdd})
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
vton tonv 0 {ton}
* --- controls: on steps at ton through a kit buffer; cal high (pass held off, as in WAIT) from a tie cell
von on_s 0 pwl(0 0 {ton+1n} 0 {ton+2n} {vdd_aon})
xbon on on_s vddaon 0 sg13g2_buf_1
xhcal cal vddaon 0 sg13g2_tiehi
xls_on vin vddaon 0 on on_h on_hb 0 0 ldo_lsup
xls_cal vin vddaon 0 cal cal_h cal_hb 0 0 ldo_lsup
* --- the core's leaves, idac through a probe; xs1 and xs2 are the start-up legs' kickers
xbias vin 0 on_h pb pc nb nc iss idac ldo_bias
vprobe idac idac_d 0
xota vin 0 vref vref vin out dio fold_d fold_o pb pc nb nc cal_hb ldo_ota
xtie5 t5 vddaon 0 sg13g2_tiehi
xtie0 tlo vddaon 0 sg13g2_tielo
xdac vddaon 0 fold_d fold_o idac_d tlo tlo tlo tlo tlo t5 ldo_trimdac
* --- loads on pb and iss as in ldo_top
xbuf vin 0 out gate pb cal_h cal_hb vin ldo_buffer
xpass vin gate vout ldo_pass
xdiv vout fb 0 ldo_divider
cout vout 0 1u
xbleed vin vout 0 pb ldo_bleed
xuvlo vin 0 vref on_h pb vok_h bk ldo_uvlo
vpiss iss iss_d 0
xss vin 0 ss iss_d vin vin ldo_softstart
.option method=gear reltol=1e-4 rshunt=1e12
.save v(vin) v(on_h) v(tonv) i(vprobe) i(vpiss) @n.xbias.xna.nsg13_hv_nmos[ids] @n.xbias.xm1.nsg13_hv_nmos[ids]
+ @n.xbias.xs1.nsg13_hv_nmos[ids] @n.xbias.xs2.nsg13_hv_nmos[ids]
.tran 10n {max(tramp, ton) + 30u} 0 {min(tramp/200, 0.5u)}
* steps of at most 0.5 us: with 5 us steps on the 1 ms ramp the HBT's turn-on (VIN 1.5-1.8 V) stopped on "timestep
* too small" at one corner or another, whatever the options
.control
set num_threads=1
run
let ibias = i(vprobe)
let icore = @n.xbias.xna.nsg13_hv_nmos[ids]
let ictat = @n.xbias.xm1.nsg13_hv_nmos[ids]
let ikick1 = @n.xbias.xs1.nsg13_hv_nmos[ids]
let ikick2 = @n.xbias.xs2.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata bias_start.dat v(vin) v(on_h) ibias icore ictat ikick1 ikick2
let ton_s = v(tonv)[0]
echo "ton = $&ton_s" > bias_start.par
let iss_end = 1e9*i(vpiss)[length(time)-1]
echo "iss_na = $&iss_end"
.endc
.end
