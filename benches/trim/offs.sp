trim bench, phase 2: the OTA's input offset at several trim codes, calibration configuration
* Filled in and run by ldomeas.trim in the run folder; the fields between at-signs are its.
* The selector's vref input (port vsel of ldo_top_tb) is swept around VREF while the OTA's inn stays on the real
* VREF: a bench-only composition of the macro from its blocks (spice/ldo_top.sp with one net renamed, see
* ldomeas/trim_net.py), so the offset is read where the latch reads it: out = dio.
* Controls as in WAIT/SAR (on = 1, cal = 1, ssh = 1, ssr = 0, stb = 0) from kit tie cells on VDDAON. The trim
* code comes from six DC sources through kit buffers, so one session can step it with `alter` (no re-parse:
* one mismatch draw for all codes). Writes offs_cNN.dat per code: sweep, inp, inn (vref), out, dio.
.include @HEADER@
.include @NETLIST@
.include ldo_top_tb.sp

* --- the macro, FIRST of all instances (every deck of the bench draws its mismatch in the same order)
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb vsel out dio out dio ldo_top_tb

* --- supplies through real source impedances (as benches/startup.sp); the sweep source also through 1 kohm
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
* --- controls: calibration configuration, kit tie cells (L_HI/L_LO VDD VSS)
xton on vddaon 0 sg13g2_tiehi
xtcal cal vddaon 0 sg13g2_tiehi
xtssh ssh vddaon 0 sg13g2_tiehi
xtssr ssr vddaon 0 sg13g2_tielo
xtstb stb vddaon 0 sg13g2_tielo
* --- trim code: DC sources (set by alter) through kit buffers (X A VDD VSS)
vt0 t0_s 0 0
xbt0 t0 t0_s vddaon 0 sg13g2_buf_1
vt1 t1_s 0 0
xbt1 t1 t1_s vddaon 0 sg13g2_buf_1
vt2 t2_s 0 0
xbt2 t2 t2_s vddaon 0 sg13g2_buf_1
vt3 t3_s 0 0
xbt3 t3 t3_s vddaon 0 sg13g2_buf_1
vt4 t4_s 0 0
xbt4 t4 t4_s vddaon 0 sg13g2_buf_1
vt5 t5_s 0 0
xbt5 t5 t5_s vddaon 0 sg13g2_buf_1
* --- output: 1 uF, 10 mohm ESR, 0.5 nH (the pass is held off in this configuration)
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u

.option method=gear reltol=1e-4 rshunt=1e12 klu maxord=1 itl1=300
* itl1 300 (direct Newton iterations before gmin stepping, 100 by default): a load sweep's second point, solved from
* scratch, failed gmin and source stepping and fell back to a transient op in one seed at 125 C (VOUT 60 mV off).
* rshunt 1e12 (1 pA/V from every node): without it the operating point of a mismatch sample did not converge
* (singular matrix at the UVLO's and the OTA's resistor nodes); it moves out by ~2 pA, under 1 nV at the input.
* klu: the same solution (within 1 nV at out) about 15% sooner than the default solver.
* maxord 1 (a DC deck integrates nothing): ngspice rotates maxord + 2 state vectors between the points of a dc
* sweep, and the kit's OSDI models read their limiting history from the one rotated in, still zeros at the 2nd to
* (maxord + 1)th point of each sweep: each of those points met a singular matrix and was solved again from scratch
* by gmin stepping (~1000 iterations). With 1, one such point a sweep instead of two; the same figures.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
listing e > offs.lst
save v(xldo.inp) v(vref) v(out) v(dio)
@SWEEPS@
.endc
.end
