trim bench, phase 3: the comparator latch's own input offset, strobed at 2 MHz under a slow input ramp
* Filled in and run by ldomeas.trim in the run folder; the fields between at-signs are its.
* The latch inside the macro (ports lat_p, lat_n of ldo_top_tb: its inp and inn) is fed from sources through
* 1 kohm: lat_n at the dio common mode found in phase 2, lat_p = lat_n + a ramp over +-@SPAN@ V. The strobe
* comes from the macro's own stb path (kit buffer -> ldo_lsup -> clk_h) at 2 MHz: clk_h high evaluates.
* The calibration configuration holds the rest of the macro as in SAR. Writes latch.dat: clk_h, lat_p - lat_n, cmp.
.include @HEADER@
.include @NETLIST@
.include ldo_top_tb.sp

* --- the macro, FIRST of all instances (every deck of the bench draws its mismatch in the same order)
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb vsel out dio lat_p lat_n ldo_top_tb

* --- supplies through real source impedances (as benches/startup.sp)
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
* VIN's input capacitor, as in the application: 1 uF, 10 mohm ESR, 1 nH
lcin vin cin1 1n
rcin cin1 cin2 0.01
cin cin2 0 1u
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvsel vsel_s 0 0.6
rvsel vsel_s vsel 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
* --- latch inputs: common mode at dio's level, the ramp on lat_p
vln ln_s 0 @VCM@
rln ln_s lat_n 1k
vlp lp_s 0 pwl(0 @VLP0@ @TSTOP@ @VLP1@)
rlp lp_s lat_p 1k
* --- strobe: 2 MHz (high 250 ns = evaluate) through a kit buffer into the macro's stb input
vstb stb_s 0 pulse(0 {vdd_aon} 250n 1n 1n 249n 500n)
xbstb stb stb_s vddaon 0 sg13g2_buf_1
* --- controls and code (the found code) from kit tie cells (L_HI/L_LO VDD VSS)
@TIES@
* --- output: 1 uF, 10 mohm ESR, 0.5 nH
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u

.option @OPTIONS@
* options and step ceiling: one rung of ldomeas.trim's LADDER, the next after a stop at the bias's HBT
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
listing e > latch.lst
save v(xldo.clk_h) v(lat_p) v(lat_n) v(cmp)
tran 1n @TSTOP@ 0 @TMAX@
wrdata latch.dat v(xldo.clk_h) v(lat_p) v(lat_n) v(cmp)
.endc
.end
