ductrim-ldo start-up: the whole regulator with its calibration logic, from the start of a 10 us VIN ramp
.include ../spice/ldo_top.sp
.include ../spice/ldo_core.sp
.include inc/cal_logic.sp
* --- load (120 ohm: 10 mA; 1e9: none), VIN ramp, a 10 us dip to vdip at tdip, EN low for 5 us at ten
* (dip and EN fall after the run unless given)
.param rload=1e9 tramp=10u tdip=1 vdip=2.0 ten=1
* --- supply order: VDDAON up at taon (0: there from the start), lost for 10 us at tloss (RST_N asserted with it,
* as the chip's power-on reset would); VREF up at tvref (0: there from the start); each ramps in 10 us
.param taon=0 tloss=1 tvref=0
* the run lasts from the last of these events as long as a start-up from t = 0 would (tev = 0 without one); 400 us
* at no load: VOUT ends its ramp 2 mV above its set point and settles with a time constant of about 130 us
* (slow_cold), which only the minimum load's 10-14 uA pulls down
.param tev={max(max(taon, tvref), tloss < 1 ? tloss : 0)}
.param tstop={tev + (rload > 1e6 ? 400u : (tev > 0 ? 170u : 200u))}
.csparam tstop={tstop}
* VDDAON and the clock (the always-on domain's) are up from tup on; RST_N is released 4 us later
.param tup={taon > 0 ? taon + 10u : 0}

* --- supplies through real source impedances
vvin vin_s 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+2u} {vdip} {tdip+10u} {vdip} {tdip+12u} {vdd})
rvin vin_s vin 0.1
* VIN's input capacitor, as in the application: 1 uF, 10 mohm ESR, 1 nH
lcin vin cin1 1n
rcin cin1 cin2 0.01
cin cin2 0 1u
vvref vref_s 0 pwl(0 {tvref > 0 ? 0 : 0.6} {max(tvref, 1n)} {tvref > 0 ? 0 : 0.6} {tvref + 10u} 0.6)
rvref vref_s vref 1k
vvaon vaon_s 0 pwl(0 {taon > 0 ? 0 : vdd_aon} {max(taon, 1n)} {taon > 0 ? 0 : vdd_aon} {max(tup, 2n)} {vdd_aon}
+ {tloss} {vdd_aon} {tloss + 1u} 0 {tloss + 11u} 0 {tloss + 12u} {vdd_aon})
rvaon vaon_s vddaon 1
* --- the logic's clock, 2 MHz, through 1 ohm: it reaches only the stand-in's input bridge, no analog node of the
* macro. The trapezoid of pulse(0 {vdd_aon} 225n 50n 50n 200n 500n), 50 ns edges crossing VDDAON/2 at 250 ns and
* 500 ns + k * 500 ns after tup, as a function of time: a pulse source's four corners are solver breakpoints (~22
* steps a cycle), while the bridge only reads the crossings. vbrk sets one breakpoint 1 ps past each crossing
* instead, so the logic sees each edge there and not at the first step after it (up to a step late).
bclk clk_s 0 v = time < {tup + 225n} ? 0 : {vdd_aon} * max(0, min(1,
+ (150n - abs(time - 225n - {tup} - 500n * floor((time - 225n - {tup}) / 500n) - 150n)) / 50n))
vbrk brk 0 pwl(0 0 {tup + 250.001n} 0 {tup + 500.001n} 1 {tup + 750.001n} 0 r={tup + 250.001n})
rclk clk_s clk 1
* --- EN and RST_N from the always-on domain, each through a kit buffer for real edges; RST_N low until 4 us after
* VDDAON is up, and from a loss of VDDAON until 4 us after its return, as the chip's power-on reset
ven en_s 0 pwl(0 {vdd_aon} {ten} {vdd_aon} {ten+1n} 0 {ten+5u} 0 {ten+5u+1n} {vdd_aon})
xben en en_s vddaon 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 0 {tup + 4u} 0 {tup + 4u + 1n} {vdd_aon} {tloss} {vdd_aon} {tloss + 1n} 0 {tloss + 16u} 0
+ {tloss + 16u + 1n} {vdd_aon})
xbrst rst_n rst_s vddaon 0 sg13g2_buf_1
* --- the macro and its logic
xldo vin 0 vref vpin vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb ldo_top
xcal vddaon 0 clk rst_n en cmp vok on cal ssh ssr stb t0 t1 t2 t3 t4 t5 cal_done ldo_cal_logic vaon={vdd_aon}
* --- output pin (vpin reads the current out of the macro), 1 uF with its ESR (10 mohm) and ESL (0.5 nH), the load
vpin vpin vout 0
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u
rl vout 0 {rload}

.option method=gear reltol=1e-4 klu
* klu: the same figures as the default solver (tt, no load and 10 mA) in ~10% less time
.save v(vout) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvin) i(vpin) v(vddaon) v(en) v(vin) v(vref)
+ v(stb) v(xldo.gate)
* steps up to 250 ns (the clock's flat parts are 200 ns); the figures at tt, 10 mA matched those at 50 ns
.tran 20n {tstop} 0 250n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.dat v(vout) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvin) i(vpin) v(vddaon) v(en) v(vin)
+ v(vref) v(stb) v(xldo.gate)
* the run's intended end: a run cut short by the simulator then fails in ldomeas
echo "t_stop = $&tstop" > startup.par
.endc
.end
