trim bench, phase 4: VOUT over 0 to 10 mA in RUN with the found trim code held by kit tie cells
* Filled in and run by ldomeas.trim in the run folder; the fields between at-signs are its.
* Controls as in RUN (on = 1, cal = 0, ssh = 0, ssr = 0, stb = 0) and the code, all from kit tie cells on VDDAON.
* A DC sweep of a current sink at VOUT, at the run's temperature, then at the other temperature end in the same
* session (option temp: the same mismatch draw). Writes run_tNN.dat: load, vout, out, dio, vref.
.include @HEADER@
.include @NETLIST@
.include ldo_top_tb.sp

* --- the macro, FIRST of all instances (every deck of the bench draws its mismatch in the same order)
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb vsel out dio out dio ldo_top_tb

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
* --- controls and code: kit tie cells (L_HI/L_LO VDD VSS)
@TIES@
* --- output: 1 uF, 10 mohm ESR, 0.5 nH, and the load: a DC current sink
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u
iload vout 0 0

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
listing e > run.lst
@ANALYSES@
.endc
.end
