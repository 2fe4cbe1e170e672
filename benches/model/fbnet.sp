model bench, block run 5: the feedback network (divider, input selector in RUN) into the amplifier's input, AC
* Filled in and run by ldomeas.model. VOUT held by a source at @VOUT@ V (VREF over the divider's ratio, so fb sits at
* VREF and the amplifier near balance whatever the ratio); fb reaches inp through the selector (cal_hb at
* VIN, cal_h low, as in RUN), inp loads on the core at code 32 with the amplifier's load on out as in ota.sp, and
* the wire loads of ldo_top on fbs and inp. AC on VOUT (the divider's ratio over frequency), then AC on VIN with
* VOUT held (how much of VIN's ripple the selector's gate couples into inp).
.include @HEADER@
.include @NETLIST@
vvin vin_s 0 dc {vdd} ac 0
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
von on_s 0 {vdd}
ron on_s on_h 1k
rss vin ss 1k
vvo vout 0 dc @VOUT@ ac 0
xdiv vout fb 0 ldo_divider
xinsel vin 0 fb vref inp 0 vin ldo_insel
cw_fb fb 0 20f
cw_inp inp 0 20f
@XCORE@
vt0 t0_s 0 0
rt0 t0_s t0 1k
vt1 t1_s 0 0
rt1 t1_s t1 1k
vt2 t2_s 0 0
rt2 t2_s t2 1k
vt3 t3_s 0 0
rt3 t3_s t3 1k
vt4 t4_s 0 0
rt4 t4_s t4 1k
vt5 t5_s 0 {vdd_aon}
rt5 t5_s t5 1k
xbuf vin 0 out gate pb 0 vin vin ldo_buffer
xpass vin gate vo ldo_pass
vvop vo 0 1.2
xlatch vin 0 out dio 0 q ldo_latch
cw_out out 0 30f
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(inp) v(vout) v(vin)
alter vvo acmag=1
ac dec 20 10 100meg
let hb = v(inp)/v(vout)
wrdata fbnet_beta.dat hb
alter vvo acmag=0
alter vvin acmag=1
ac dec 20 10 100meg
let hc = v(inp)/v(vin)
wrdata fbnet_vin.dat hc
.endc
.end
