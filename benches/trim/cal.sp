trim bench, phase 1: the power-up calibration with the logic (d_cosim stand-in), VIN already up
* Filled in and run by ldomeas.trim (python3 -m ldomeas.trim) in the run folder; the fields between at-signs are its.
* t = 0: VIN starts a @TRAMP@ ramp to its value (a fast ramp: the operating point with VIN up and the macro off
* does not converge, see docs/failures.md) and EN rises; RST_N is held low for the first 4 us (8 clock cycles), as
* the chip's power-on reset does, so the logic starts from its reset state (through kit buffers, real edges), as in
* benches/startup.sp. The logic waits for vok (UVLO) and then 16 cycles. The run stops 1 us after CAL_DONE rises
* (or at @TSTOP@ if it never does; ldomeas.trim then fails). Pass held off while calibrating: no load needed.
* Writes cal.dat: time, CAL_DONE, the six trim lines, and out, dio, stb (to see the SAR settle).
.include @HEADER@
.include @NETLIST@
.include ldo_top_tb.sp
.include cal_logic.sp

* --- the macro, FIRST of all instances: every deck of the bench draws its mismatch in the same order.
* The selector's vref input (port vsel) is on VREF and the latch sees out and dio, as in ldo_top.
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb vref out dio out dio ldo_top_tb

* --- supplies through real source impedances (as benches/startup.sp)
vvin vin_s 0 pwl(0 0 @TRAMP@ {vdd})
rvin vin_s vin 0.1
* VIN's input capacitor, as in the application: 1 uF, 10 mohm ESR, 1 nH
lcin vin cin1 1n
rcin cin1 cin2 0.01
cin cin2 0 1u
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
* --- the logic's clock, 2 MHz, through 1 ohm: it reaches only the stand-in's input bridge, no analog node of the
* macro. The trapezoid of pulse(0 {vdd_aon} 225n 50n 50n 200n 500n), 50 ns edges crossing VDDAON/2 at 250 ns and
* 500 ns + k * 500 ns, as a function of time: a pulse source's four corners are solver breakpoints (~22 steps a
* cycle), while the bridge only reads the crossings. vbrk sets one breakpoint 1 ps past each crossing instead, so
* the logic sees each edge there and not at the first step after it (up to a step late).
bclk clk_s 0 v = time < 225n ? 0 : {vdd_aon} * max(0, min(1,
+ (150n - abs(time - 225n - 500n * floor((time - 225n) / 500n) - 150n)) / 50n))
vbrk brk 0 pwl(0 0 250.001n 0 500.001n 1 750.001n 0 r=250.001n)
rclk clk_s clk 1
* --- EN high from t = 0, RST_N low for 4 us, each through a kit buffer (real edges)
ven en_s 0 pwl(0 0 1n {vdd_aon})
xben en en_s vddaon 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 0 4u 0 {4u+1n} {vdd_aon})
xbrst rst_n rst_s vddaon 0 sg13g2_buf_1
* --- the logic
xcal vddaon 0 clk rst_n en cmp vok on cal ssh ssr stb t0 t1 t2 t3 t4 t5 cal_done ldo_cal_logic vaon={vdd_aon}
* --- output: 1 uF, 10 mohm ESR, 0.5 nH; no load (the pass is held off)
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u

.option @OPTIONS@
* options and step ceiling: one rung of ldomeas.trim's LADDER, the next after a stop at the bias's HBT
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
listing e > cal.lst
save v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(out) v(dio) v(stb)
stop when v(cal_done) > @HALF@
tran 20n @TSTOP@ 0 @TMAX@
let tdone = time[length(time) - 1]
if tdone < @TSTOP@
  let tend = tdone + 1u
  delete all
  stop when time > $&tend
  resume
end
wrdata cal.dat v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(out) v(dio) v(stb)
.endc
.end
