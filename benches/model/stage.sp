model bench, block run 3: the output stage alone (follower buffer, pass, bleed sink, divider as VOUT's load), DC
* Filled in and run by ldomeas.model. The bias block gives pb; the buffer's input (the OTA's out in the macro) is
* swept through 1 kohm while a source holds VOUT at 1.2 V (the current it takes is the load the stage can carry
* at that input). The divider's tap fb is read too: its ratio fb/VOUT is the model's beta.
* Gives: beta and the drive law out(I) (stage_0.dat), its VOUT dependence -> Ro (stage_vout.dat, VOUT + @DVOUT@ V).
.include @HEADER@
.include @NETLIST@
.param dvout=0
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
von on_s 0 {vdd}
ron on_s on_h 1k
xbias vin 0 on_h pb pc nb nc iss idac ldo_bias
vdrv in_s 0 1
rdrv in_s in 1k
xbuf vin 0 in gate pb 0 vin vin ldo_buffer
xpass vin gate vout ldo_pass
xbleed vin vout 0 pb ldo_bleed
xdiv vout fb 0 ldo_divider
cw_gate gate 0 60f
vfix vout 0 {1.2+dvout}
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(in) i(vfix) v(fb) v(vout)
dc vdrv @LO@ @HI@ @STEP@
wrdata stage_0.dat v(in) i(vfix) v(fb) v(vout)
alterparam dvout=@DVOUT@
reset
dc vdrv @LO@ @HI@ @STEP@
wrdata stage_vout.dat v(in) i(vfix)
.endc
.end
