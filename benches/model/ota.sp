model bench, block run 1: the error amplifier alone (ldo_core: bias, OTA, trim DAC), open loop, DC
* Filled in and run by ldomeas.model in the run folder; the fields between at-signs are its.
* The OTA's inp swept around VREF (inn on VREF through 1 kohm, ss held at VIN as in RUN) at the reset code 32 and at
* code 33 (the LSB).
* out is loaded by the buffer (driving the pass, VOUT held at 1.2 V) and the latch's input, as in the macro.
* Gives: Vos, A = d(out - dio)/d(inp) and dio at the crossing (ota_c32.dat), the LSB (ota_c33.dat).
.include @HEADER@
.include @NETLIST@
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vinp inp_s 0 0.6
rinp inp_s inp 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
von on_s 0 {vdd}
ron on_s on_h 1k
rss vin ss 1k
@XCORE@
* code lines from sources through 1 kohm (the DAC's gate drivers are lv inverters on vddaon)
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
* the OTA's load in the macro: buffer (RUN: cal_h low, cal_hb at VIN) into the pass, and the latch's inputs
xbuf vin 0 out gate pb 0 vin vin ldo_buffer
xpass vin gate vo ldo_pass
vvo vo 0 1.2
xlatch vin 0 out dio 0 q ldo_latch
cw_out out 0 30f
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(inp) v(vref) v(out) v(dio)
dc vinp @LO@ @HI@ @STEP@
wrdata ota_c32.dat v(inp) v(vref) v(out) v(dio)
alter vt0 dc=@VAON@
dc vinp @LO@ @HI@ @STEP@
wrdata ota_c33.dat v(inp) v(vref) v(out) v(dio)
.endc
.end
