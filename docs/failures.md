# Design failures met, with cause and fix

Short notes, one a failure, in the order they were met while building the first cut. Each names the block or
bench. Every figure in these notes comes from the schematic (nothing is drawn yet), from single-bench `signoff sim`
runs (or plain ngspice runs of a block) at the corner named, made while designing; none is a CI figure.

## Circuits

- **ldo_bias: the start-up leg never turned off.** The core ran at 3 uA instead of 1 uA and the pc node sat 2.5 V
  under VIN. Cause: the leg's turn-off needed two series NMOS, one on the Vbe node (0.65 V, near threshold), against
  a pull-up that was too strong; the kicker stayed on and kept forcing current. Fix: a weak pull-up (w=0.15u
  l=50u) on each start-up node and, as the sense, a copy of each loop's own current (2 uA from nb; an NMOS on Vbe).
- **ldo_bias: the enable switches had the wrong polarity.** The PMOS that holds the core's gate at VIN was driven by
  the inverted enable, so the bias was off exactly when enabled. Fix: gate it (and the CTAT loop's) by on_h.
- **ldo_bias: the Vbe/R loop latched off at slow_cold on a 1 ms VIN ramp.** idac came out at 8.8 uA and grew with
  VIN. Cause: the kicker (w=0.3u l=4u) was strong enough to hold qm down near qa, M1 in triode; with qa at 0.54 V
  the Vbe sense stayed below threshold and the kicker stayed on. Fix: weak kickers (l=20u) that only nudge a loop.
- **ldo_bias: transient stalls in the HBTs ("timestep too small").** Once with self-heating on (the thermal node),
  once with an HBT used as the start-up sense in deep saturation. Fix: selft=0 (no self-heating at 1 uA) and an
  NMOS on Vbe as the sense.
- **ldo_ota: the gain was a tenth of the plan.** With R_L = 208 kohm the DC gain was 10. Cause: in this topology
  A = gm1*R_L/2 (gm1 of one pair device), and gm1 at 8 uA is about 130 uS, not the plan's gm1*R_L. Fix: R_L = 1.9
  Mohm (eight rppd segments); that still left 37-39 dB, under the planned 40 dB, so R_L went to 2.4 Mohm
  (41 dB at tt in the amplifier's own DC test).
- **ldo_ota: the out pole sat below the 10 mA crossover.** With A ~ 100, the loop would cross near 1.4 MHz while
  R_L with about 0.3 pF puts the out pole near 300 kHz. Cause: the pass device's gm at 10 mA (~200 mS, needed for
  45 mA at slow_cold) and the 1 uF set the output stage; the current budget leaves gm1 too small to lower R_L.
  Fix: a lag network (R_z + C_z) from out to dio, in parallel with R_L: no DC current (the calibration point
  stays), DC gain kept, mid-band gain a third of it.
- **ldo_ota: phase margin 45.0 deg at 1 mA.** Cause: the first lag network (ratio 5.8, zero 80 kHz) put its
  45 deg of lag right where the light-load crossovers sit. Fix: ratio 3 (R_z = 0.96 Mohm): phase margin 62-78 deg
  at tt over 0.1-10 mA.
- **ldo_ota: out far from dio over the corners (finding R1).** A strong-inversion mirror gave out - dio = +1.5 V at
  fast_hot with no load: the loop saturated and VOUT rose 60 mV. Cause: its Vsg barely moves with temperature
  while pass plus buffer (two devices near weak inversion) drop ~0.6 V from slow_cold to fast_hot. Fix: a
  diode-connected PMOS under each mirror source, both near weak inversion, and pc from a replica of that stack.
- **ldo_buffer/ldo_pass: the pass would not turn off at fast_hot with no load.** The gate only reached VIN - 0.145 V,
  where the 3.84 mm pass leaks more than the divider takes. Fix: a narrower follower (w=1.5u): its Vsg is ~0.1 V
  higher, so the ceiling of out plus Vsg reaches far enough; VOUT then regulates at no load.
- **ldo_buffer/ldo_pass: only 45 mA at slow_cold, 8% low** (imax bench). Cause: the narrow follower that let the
  pass turn off at fast_hot runs in strong inversion at slow_cold (Vsg ~1.25 V), so the gate cannot come down far
  enough. Fix: a wider follower (w=4u), a 4.8 mm pass, and a minimum load (ldo_bleed, ~10 uA, a copy of the
  PTAT-like bias current, larger where the leakage is) that takes the pass's fast_hot leakage: 66 mA at slow_cold
  within 2%; then the mirror's stacks went wider (w=12u) to put dio back between out at 0 and 10 mA.
- **Calibration decided on an unsettled output** (trim bench). With the lag network in, the output's slow mode
  ((R_L + R_z) C_z ~ 18 us) carried each trial's history into the next decision, 1.5 us later, and the search
  stopped one or two codes off. Fix: a switch (cal_hb) opens the lag network while calibrating; the output then
  settles with R_L C_out ~ 0.6 us at the full DC gain.
- **ldo_latch: hysteresis of tens of mV** (trim bench, tt sample 7: decisions changed three times along a ramp,
  between -29 and +7 mV). Seen at the input it is under 0.3 mV (divided by the amplifier's gain of ~120); the trim
  bench bounds the offset over the whole band instead of failing on it. Not yet mended in the latch.
- **SAR polarity: the trim code railed to 0** and VOUT ended 29.5 mV high at tt. Cause: a larger code sinks more
  from fold_d, which raises the cascode current into the mirror and so raises out; the logic kept a bit on cmp = 1,
  the wrong way. Fix: keep a bit on cmp = 0 (out still below dio); the logic bench's analog model turned with it.
- **ldo_latch: wrong decisions at +-1 mV.** A fast tail kicked the 10 kohm inn node by about 20 mV while the
  0.2 pF inp barely moved. Fix: a long limiter tail of a few uA and a narrow, long input pair (1u/1u).
- **ldo_latch: the tail node swung to -8 V** through clock feedthrough of a large clocked tail. Fix: a small
  clocked switch plus a limiter with its gate at vss.
- **ldo_uvlo: vok_h followed VIN up to about 1 V at slow_cold**: with too little VIN for the comparator, the
  stage-2 pull-up won. Fix: polarity reversed so the internal high means "not good" and the comparator favours the
  tap side at low VIN.
- **ldo_uvlo: "good" with no bias current, and 18 uA with on_h low.** Cause: relying on leakage; below -40 C leakage
  is under ngspice's gmin and nodes float. Fix: a resistor load on stage 2 and a foot switch gated by a 1 uA pb copy.

## Benches and measurements

- **loop: the operating point failed at 0.1 and 1 mA** ("Transient op failed, timestep too small"). Fix: rshunt =
  1e12 on every node in the loop deck (far above every impedance of the loop).
- **lsb, bias_start (planted-fault copy): operating point or transient failed** ("timestep too small" at node vin
  or at the HBT in the copy with the start-up leg cut; a floating node behind the lag network's open switch). A
  crash in the faulted copy is no catch. Fix: rshunt = 1e12 in lsb; in bias_start rshunt = 1e12 with cshunt =
  1e-16 (0.1 fF on every node), the one setting tried that ran both the product and the faulted copy at every
  corner and ramp.
- **bias_start: the start-up fault was not caught with i_on = 0.5 uA.** With only the core's leg cut, the Vbe/R
  loop still starts and idac settles at its CTAT share (about 0.8 uA), above the floor, so the bias read as "up". Fix:
  i_on = 0.85 uA (85% of the 1 uA nominal; 0.99-1.07 uA at the corners); the fault then fails at tt.
- **benches/blocks/latch: "timestep too small" at the strobe node** at slow_cold (a 1 ns edge through 100 ohm
  into 5 fF), then inside a kit buffer at fast_hot with gear integration. Fix: the strobe through the kit's
  sg13g2_buf_1 (real edges) and the default integration.
- **uvlo: its rows could not run**: the deck ramps VIN itself and never uses the corner's {vdd}. Fix: the rows say
  so in their reason.
- **trim: the operating point with VIN up and the regulator off did not converge.** Fix: the calibration deck
  ramps VIN from 0 in 2 us.
- **trim: after `stop when` paused a run, ngspice 45 printed an earlier step's error and a second `stop` fired at
  once.** Fix: `delete all` before the second stop; the bench checks that the data reach CAL_DONE + 1 us.
- **model: `alter` with `{vdd_aon}` inside `.control`** failed (braces are not evaluated there). Fix: the bench
  writes the number in.
- **model: the mismatch run took 313 s** (40 amplifier copies over 201 points). Fix: 16 copies over 21 points.
- **model: the output stage's load read with the wrong sign of the probe current**, mapping every load to one
  input. Fix: the sign, and a check that the load sweep falls steadily over 0-10 mA.
- **bias_start: a bias that never starts would pass** as "settled at zero". Fix: the deck gives i_on (0.5 uA, half
  of idac's nominal); a final current under it makes up_us the time to the end of the run.
- **lsb: the temperature did not change between analyses.** `reset` after `alterparam` restores the header's
  .temp. Fix: `set temp` after each reset.
- **ldomeas.settle_time missed an excursion** between the last sample before t_start and the first after it. Fix:
  start the wave at t_start with its value interpolated there.
- **ldomeas tests: a test proved nothing**: it shifted the loop's phase by 360 deg, but ngspice wraps phase into
  +-180 deg. Fix: start the sweep above the first pole instead.
- **ldomeas tests: an undershoot case sat inside the 1 us window** before the step (29.995 for 30 mV). Fix: move
  it out; the test now also catches a wrong window length.
- **Decks: figures read "failed" or came twice**: `tran` inside `.control` under `ngspice -b` ran the analysis
  twice. Fix: `.tran` as a dot line and `run` in `.control` where measures are used.
- **Decks: `.meas` names of 20 characters or more** print as `name=value` without spaces, which is not a figure
  line. Fix: shorter names.
- **Decks: `>` inside `let`** was read as an output redirect. Fix: `gt`.

## Logic and flow

- **Logic bench: `fork ... join_any` with `disable fork`** aborted Icarus 12's vvp. Fix: a bounded while loop.
- **Reset test: a missing reset went unseen** because rst_n sat at x for three edges and the case default cleaned
  the state. Fix: rst_n goes from x to 0 before the first edge.
- **Logic bench: a check sampled at the clock edge** and missed a one-cycle IDLE. Fix: sample at the falling edge.
- **d_cosim path: plain ngspice opened `$root/build/...` literally.** Fix: the `$ROOT` form, which signoff links
  into the run folder.
- **Flow: 844 false DRC errors** when the router's DRC check ran after parasitic extraction. Fix: check before
  extracting.
- **Flow: the fast corner's RC scale came out 0.80 instead of 0.89**: OpenRCX's adjust_rc rescales from the
  original extraction. Fix: extract once, pass absolute factors.

## Second phase: repairs, corners and the drawn core

Met while closing the corners and drawing the core. Figures come from single-bench `signoff sim` runs on the
schematic (or, where said, on the extracted core) at the corner named, made while designing; none is a CI figure.

### Circuits and benches

- **ldo_ota and ldo_bias: the mirror and its cascodes out of saturation.** The sat bench (new) read -43 / -58 / -235 mV
  of Vds - Vdsat at tt / slow_cold / fast_hot. Cause: pc came from a strong-inversion replica with its body on its
  source (VIN - pc nearly constant at 2.13-2.19 V), while the cascodes have their bodies at VIN and the mirror runs in
  weak inversion; and with out 0.28 V above dio at fast_hot with no load, Vsg(M) could not hold xm2 and xm2c both.
  Fix: pc from a replica stack at the mirror's own densities with an rppd drop Vx between the source-diode and
  cascode replicas, and 4x wider source diodes, which move the no-load point down to +0.08 to +0.15 V.
- **ldo_bias: the first pc replica, fed with a PTAT current, gave Vx 0.19 V cold and 0.39 V hot.** The mirror kept
  8 mV cold and the output cascode -13 mV hot. A flat current turned it the other way (0.34 V cold, 0.24 V hot) and
  put pc at 0.18 V at slow_cold, where its NMOS sink (at the nb reference's strong-inversion density) fell into
  triode. Fix: a 0.6:0.4 PTAT:CTAT 1 uA from PMOS copies into an NMOS diode of low density (w=4u l=4u).
- **ldo_ota: the folding sinks out of saturation at every corner.** The folding nodes sat at 0.15-0.32 V against a
  Vdsat of 0.21-0.35 V: the nb reference (w=1u l=4u at 1 uA) runs in strong inversion and every sink copies its
  density. Raising nc alone left the NMOS output cascode in triode at 10 mA with ss devices at 125 C (out 0.68 V).
  Fix: the nb reference and its copies 4x wider (sinks w=48u, Vdsat 0.1-0.2 V), NMOS cascodes w=8u, nc re-set from a
  longer diode; a CTAT share in nc's current was tried and dropped (it raised nc cold, 5 mV left at ss with bcs
  passives).
- **ldo_bias: bias_start stopped with "timestep too small" at the HBT once pb carried its real loads.** On a 1 ms ramp
  at slow_cold (VIN 1.8 V) and fast_hot (VIN 0.38 V), and at the enable step with VIN up at tt. Cause: the enable
  edge couples the start-up nodes and the HBT's base below ground while its collector sits at 8 mV, and the Vbe/R
  loop's collector node had no capacitance of its own; the deck's tiny cshunt and default reltol did not carry
  Newton through it. Fix: a MIM on the loop's collector node (its dominant pole) and reltol=1e-4 from the start in the
  bench, as the trim bench has; cshunt dropped.
- **imax: the 300 mA sweep no longer reached a 2% drop at tt and fast_hot** once the folding nodes and out's window
  moved (the measure found nothing). Fix: sweep to 600 mA.
- **sat bench: ngspice drops vectors made in one operating point's plot at the next `op`.** Fix: the per-point
  minima are kept in shell variables.
- **ldo_bias: nc from a strong-inversion diode on a PTAT current rose 0.41 V over the crossings** (0.96 V with ff
  devices, wcs passives, -40 C; 1.37 V with ss devices, bcs passives, 125 C), lifting the folding nodes to 0.5 V hot
  while out fell to 0.61 V at 10 mA with ss devices at 125 C and VIN 2.5 V: the output NMOS cascode in triode (-66 mV,
  found by the review of this phase). Fix: nc from a replica of the cascode over an rppd drop of a 0.8:0.2
  PTAT:CTAT 1 uA; a flat current gave folding nodes that fell with temperature, a pure PTAT one left 25 mV cold.
- **bias_start: the 1 ms ramp stopped on "timestep too small" at the HBT's turn-on (VIN 1.5-1.8 V)** at one corner
  or another, whatever the options (rshunt 1e12, 1e11, 1e10, gmin, trap each failed somewhere). Cause: 5 us steps
  across the Vbe/R loop's turn-on. Fix: steps of at most 0.5 us.
- **bias floors keyed by process failed a running bias** at ff devices with wcs passives, -40 C (the beta
  multiplier's copy at 0.67 uA against a floor of 0.735 uA set at fast_hot). Fix: half the lowest branch current over
  72 crossing runs, alike for every process.
- **ldo_softstart: the ramp's rate spread 1.94:1.** Cause: iss's PTAT:CTAT mix was set flat across the three CI
  corners, where temperature and passives move together; at fixed passives iss fell 24% from -40 to 125 C. Fix: a
  mix flat over temperature (133 nA +-1%), the PTAT share from pb on a long L; the passives leave 1.59:1.
- **ldo_bias: the Vbe/R loop rang at about 125 MHz on each VIN kick** (latch strobes) for about three cycles, and
  transients stalled at Q1. Fix: a 0.6 pF MIM on the loop's collector node.
- **startup: the quiescent figure read 61.9 uA with the pass off.** VOUT sat above its set point, so the output
  capacitor, not VIN, fed the minimum load. Fix: the ground current (VIN's current less the VOUT pin's), 70.6 uA at
  tt with no load.
- **startup: no-load VOUT still moved at 200 us** (-10.4 mV/ms at tt, -9.8 at slow_cold): VOUT ends its ramp about
  2 mV high and settles in about 130 us with only the minimum load to pull it down. Fix for now: no-load runs of
  400 us and a slope bound of 5 mV/ms.
- **make plot failed on a fresh clone**: signoff judged the quiescent row at the forced 10 mA. Fix: the post's own
  checks gate the plot.
- **trim: the options fell back from reltol 1e-3 to 1e-4 on "timestep too small"** in two runs of six. Fix: one set
  (gear, reltol 1e-4, rshunt 1e12, KLU) for every run; a run costs about 40% more.
- **trim, model: the extracted core's HBT ran with self-heating** (Magic's netlist carries no selft=0), and the DC
  decks stopped ("The temperature limiting function received NaN"). Fix: the project's extracted netlist adds
  selft=0 to the one HBT line (`make extract`).
- **trim: the latch deck stopped on "timestep too small" at the bias's HBT** in 2 of 30 seeds on the extracted
  core, at a strobe edge mid-ramp (3.78 us), and in one more seed with steps of 5 ns. Fix: steps of at most 2 ns in
  the latch deck (the three seeds then finish; rshunt 1e11 also carried them, but changes the options of one deck
  only).
- **dac_steps: each code change forced a fresh operating point** with gmin stepping (32 s a sample). Fix: one DC
  sweep walks the codes, the input going up and down in turn (13 s).
- **dac_steps: `wrdata lsb_c$code.dat`** read `code.dat` as the variable's name. Fix: `{$code}`.
- **trim: calibrating from a WAIT-state operating point** (kit multiplexers, a fast clock before the search) found
  the same code but took 80% longer. Not kept.
- **trim: the latch's offset by binary search** depends on the latch's history, so it is not the ramp's figure. Not
  kept.

### The drawn core

- **Bent rppd segments came out longer than the schematic in LVS**: Magic counts 2w + ps for each bend. Fix: legs of
  (L - b(2w + ps))/(b + 1); the kit's model counts bends smaller, so a drawn 580 um segment simulates about 0.5% low.
- **Off-grid shapes**: group offsets were not snapped and rppd legs were given to 1 nm. Fix: 5 nm offsets, 10 nm legs.
- **pSD.b between neighbouring PMOS PCells.** Fix: one pSD box over each group's fingers.
- **NW.e1** (0.62 um round an n+ tie in thick oxide). Fix: NWell 0.7 um beyond the ring.
- **Metal ends and minimum areas** (M4.c1, M4.d, M2.d, Metal5 via arrays off centre). Fix: ends extended, bars at
  least 0.5 um, vias centred.
- **The estimated wire loads in ldo_core.sp failed LVS** (ideal capacitors). Fix: removed; the core's wiring now
  comes from extraction.
- **The first drawn core cost 16 deg of phase margin at 10 mA** (53.6 against 69.6 deg at tt): out carried 268 fF and
  dio 328 fF of wiring. Fix: bars span only their vias, R_L, R_z and C_z in the amplifier's band, tracks 0.6 um and
  spines 1.5 um apart: out 53 fF, dio 114 fF.
- **KLayout swallowed SystemExit**, so a failed build looked clean. Fix: the script prints the error and exits 1.
- **Riser allocation ran out of room** at the HBT's emitter after a size change. Fix: bars with the least room choose
  first, on a 50 nm step.

### CI time and solver stops

- **A start-up run took 551 s of processor time at tt, 10 mA (its deck from the CI run on 91f69f3 run alone,
  extracted core); CI's regulator stage 2969 s of wall time on 8 cores (CI run on fdc2225).** Cause: CLK went through a kit buffer and had 1 ns edges: every corner of the clock source is a solver
  breakpoint, after which ngspice restarts at a tenth of the edge, and the buffer's own edges added as many steps
  again (35 steps a cycle of 2 MHz, most of a run). CLK reaches only the logic stand-in's input bridge. Fix: CLK
  through 1 ohm with 50 ns edges, no buffer, and steps of up to 250 ns in the start-up deck (the figures at tt, 10 mA
  unchanged; `signoff sim signoff/ductrim_ldo.toml startup --corner tt`, extracted core). A digital clock source (XSPICE d_osc) straight into the stand-in was tried and dropped: d_cosim cannot
  step back, and Icarus's shim stopped every calibration with "time reversal" when ngspice rejected a step after a
  clock event.
- **trim: runs stopped with "timestep too small" at the bias's HBT in 2-12% of the latch and calibration decks**
  (2 of 32 in the CI run on aa63b53, 2 of 17 in `signoff sim ... trim --corner tt --samples 4`, extracted core),
  always within 20 ns of a strobe whose input sat near the latch's trip point, whatever the options: reltol 1e-3 or
  1e-4, abstol 1e-10 to 1e-8, gmin, itl4 100, trap, KLU or not, and step ceilings of 2, 5, 20 ns each moved the stop
  to other seeds. Cause: at a metastable decision Newton moves the whole circuit a little at each iteration, and the
  HBT's own convergence test holds its currents to reltol of 1 uA (a few uV of Vbe, about 30 times tighter than the
  node voltages' test), so the step is cut until it falls under the minimum. Q1 itself stays still (qa, qb flat to
  0.1 mV through the stop). Fix: the trim bench runs a deck that stops there again down a fixed list (smaller step
  ceilings, then the trapezoidal rule: one latch deck stopped at its first strobe at every Gear ceiling, with KLU or
  without and with gmin 1e-10, and passed with it), noted in the run's log; other stops are not retried. VIN's input
  capacitor (1 uF, 10 mohm, 1 nH, as in the application) was added to the start-up and trim decks; it carried the
  five stopped latch decks through, but one calibration deck still stopped.
- **trim: a calibration run took about 70 s and a latch run 35-48 s** (65 runs in CI; decks of the tt runs rerun
  alone, extracted core). Fix: the calibration deck
  starts at reltol 1e-3 (the same codes, CAL_DONE and decisions as 1e-4 in 8 runs over 7 seeds and corners, out - dio
  at the strobes within 0.23 mV at the latch, at 60% of the time; in CI at tt, 125 C, 2.5 V it found 32 where 1e-4
  found 31: the amplifier's offset at 32 is -0.0015 mV, so the last decision sat on the latch's trip point, and the
  trimmed offset there is 0.04 mV against 0.51 mV) and tightens to 1e-4 on a stop at the HBT; the
  latch's own ramp stays at 1e-4 (at 1e-3 two of 17 latch decks stopped at every ceiling); 6 latch strobes in place
  of 12 (16 mV a strobe, the bound adds half of it through the gain); the offset sweep over +-20 mV in place of
  +-32 mV; the load sweep in 1 mA steps; the held-code row's runs (a parameter of the row) skip the offsets and the
  latch and measure VOUT at the other temperature end only, the others at their own temperature only. Each DC deck's operating point takes about 1600 Newton iterations
  (gmin stepping after the direct attempt fails, even with 500 iterations allowed).

### The model

Figures from the model bench at tt, slow_cold and fast_hot (`signoff sim signoff/ductrim_ldo.toml model`, commit
504afdd, model against the extracted core and the schematic's other blocks) unless named.


- **The model's PSRR was 24 dB off at 1 kHz.** The amplifier's VIN sensitivity was taken at balance, but at 10 mA out
  sits 0.32 V below dio. Fix: out's VIN path from an AC run with out at the 10 mA level.
- **The model's PSRR was 9-18 dB off at 1 MHz.** VIN couples into inp through the selector's gate (about 8.7 fF into
  80 kohm) and the pass gate has a pole near 2 MHz. Fix: the feedback network's and the stage's AC block runs.
- **The stage's gain from one AC source was 0.75% off** (VIN's 0.1 ohm moved VIN with the current), which cost
  3.5 dB of PSRR at 1 kHz. Fix: both gains solved from two AC runs.
- **A one-pole fit of the feedback network failed at fast_hot** (the open amplifier's input swings with out above
  1 MHz). Fix: the pole fitted up to 1 MHz. **A real-pole fit of out's VIN path failed at slow_cold** (a resonance
  near 1.1 MHz). Fix: polynomial ratios with stable poles.
- **OpenVAF: the model's code input did nothing** (integer bits taken inside one expression evaluated to 0). Fix:
  the bits taken as reals first.
- **Open DC sweeps of the mismatch copies railed them**, with gmin stepping at every point at slow_cold (197 s).
  Fix: each copy in its own loop at one operating point.
- **The tap fault failed a fit instead of a row** (VOUT held at 1.2 V railed the amplifier with the moved tap).
  Fix: the feedback network's run holds VOUT at VREF/beta.
- **The model's trim run (make model-cal): 30 latch copies in one transient stopped** ("timestep too small" at vin,
  vddaon, then clkb); one latch a deck with its own seed passes at 1 ns steps. A fresh operating point a code took
  5-15 minutes for 30 core copies; one DC sweep now steps through the codes (577 s at tt), and at slow_cold it
  stalled between codes 36 and 40 for over 18 minutes. Open (pending: model_trim_ci).

## Third phase: supply order and thresholds

Figures from single-bench `signoff sim` runs while designing (schematic unless named), at the corner named.

- **ldo_aon: the first detector let cal and ssr sit on the wrong side for VIN 1.0-1.15 V (tt).** A weak always-on
  pull-up (w=0.15u l=50u, gate at 0 V) charged the sense node so slowly at low VIN that it reached the first
  inverter's trip only at VIN 1.05 V; until then the shifters sat in their ratio default (cal low). The pass stayed
  off (its gate coupled up to 0.73 V at VIN 1.0 V), but the forced state came late. Fix: the pull-up's gate on VDDAON
  (its full Vsg = VIN while VDDAON is absent, only VIN - VDDAON once it is up: 0.14-0.52 uA of static current) and a
  first inverter skewed to trip low; every control safe from VIN 0.6 / 0.95 / 0.8 V (fast_hot / slow_cold / tt).
- **VOUT rested at 0.152 V with VIN up and VDDAON absent (fast_hot).** The pass's off leakage at 125 C (about 0.5 uA)
  has only the divider to meet with the bias, and so the minimum load, off. Fix: ldo_aon holds VOUT through a 1u/4u
  NMOS (about 20 kohm) while VDDAON is absent: 0.0145 mV at tt.
- **aon_powerup: a source with both a DC value and a PWL started the ramp's transient with VIN up.** ngspice takes
  the DC value for the transient's operating point ("dc value used for op instead of transient time=0 value"), so
  the first runs tested VIN stepping down to 0 and back. Fix: the PWL alone; the resting VOUT from a second run of
  the same ramp with the output capacitor at 10 pF, since an operating point with VIN up and VDDAON absent did not
  converge (gmin, source stepping and the transient fallback all stopped).
- **aon_powerup: two of 30 seeds at -40 C stopped at the bias's HBT on the 1 ms ramp** ("timestep too small" near
  VIN 0.47 V) with 5 us steps. Fix: steps of at most 0.5 us, as the bias start-up bench has. The 30 seeds then moved
  to a block bench of ldo_aon and the five shifters (aon_shifters: 1.1 s a run against about 10 s for ldo_top).
- **aon_shifters: signoff refused a seeds row whose only figure was a count** (all 30 samples gave 0, so nothing
  showed that mismatch acts). Fix: the largest departure of any control from its rail is printed beside the count.
- **VIN dropout: the force on the cal shifter fought the logic.** Holding the pass through the cal shifter while the
  logic (its outputs held in RUN) still drove cal low pulled both sides of the pair down: cal_h and cal_hb both high,
  the follower's path on, VOUT 1.466 V (tt, 10 mA, VIN to 0 V for 0.5 us). A NOR in each shifter cutting the driven
  pull-downs while forced settled that (1.237 V) but broke the DC operating points of the DC benches (psrr at tt read
  -33 dB: gmin and source stepping failed); so did a static hold sense (a pull-up from VIN against the bias check)
  driving the buffer directly, at any size or option tried (itl1, gminsteps, rshunt). Fix: the hold acts in ldo_buffer
  (a second drain switch and a pull-up on the gate), and its sense has no pull-up at all: a fast VIN return lifts it
  through 0.1 pF, the bias's return (bk) ends it, so in any operating point it sits at 0 V: psrr 74.0 dB at tt again,
  VOUT 1.258 V after the dropout (tt, 10 mA).
- **vin_dropout: the run's operating point at no load did not converge** with the static hold sense (above); with the
  dynamic one it does, so the run starts in RUN with VIN up (28 s of processor time a run at tt).
- **Trim at VIN 2.35 V (slow_cold), to reach the UVLO's falling threshold: the calibration never started**, since vok
  needs VIN above the rising threshold; the bench's trim_at_uvlo stays at 2.40 V, inside the hysteresis.

### The UVLO's spread and VREF check

The analysis and the results are in docs/uvlo.md; scratch decks where said.

- **ldo_uvlo: the rising threshold spread 2.396-2.459 V over 30 seeds at tt (sigma 20.3 mV).** Cause: the 1u/4u
  NMOS mirror (6.1 mV of Vgs mismatch at gm_n/gm_p = 0.71) and the 4u/2u pair, times 81/20 at VIN. Fix: pair
  20u/5u, mirror 2u/40u in strong inversion (gm_n/gm_p = 0.31): 2.429-2.447 V, sigma 5.5 mV, of which the divider's
  own 4.2 mV is now the larger share.
- **ldo_uvlo: with VREF at 0 V, vok rose as soon as the bias ran**, so the calibration could run without a
  reference. Fix: a comparator of VREF against vx (~0.42 V) gating a second foot switch of the stage-2 pull-down.
- **ldo_uvlo: vx as a pb copy into rhigh spread 0.37-0.60 V** over tt, ss and ff with either passive corner from -40
  to 125 C (scratch decks): rhigh's +-25% against the bias's rppd, and VIN. Fix: a fraction of an HBT's Vbe plus the
  PTAT copy on rppd, 0.41-0.44 V.
- **ldo_uvlo: the HBT of vx got no current at slow_cold** (Vbe 0.62 V instead of 0.72 V): pb is 0.68 uA there and
  R1 took all of the 0.5 uA copy. Fix: R1 and R2 doubled, the PTAT copy into them quartered (0.25 uA, R_s 3.3 Mohm
  for the same bias check level); at least 0.13 uA is left in the HBT.
- **ldo_uvlo: the larger comparator read the threshold 16 mV late on a 2.7 V/ms ramp** (2.455 V against 2.439 V in
  DC), most of it from a 2u/20u stage-2 gate on o1. Fix: stage-2 device 1u/5u (2.445 V on the same ramp).
- **uvlo bench: 2 of 30 seeds at slow_cold lost the DC solution at the rising threshold's jump** ("timestep too
  small" at the bias's HBT, after gmin and source stepping), and each later sweep of the run failed with it. Fix:
  rshunt = 1e12 from the start (all 30 seeds then run at slow_cold; seed 13 at tt still needs source stepping at the
  jump, and a copy of its deck with 0.25 mV steps gave the same thresholds within 1 mV).
- **blocks/uvlo: with a sixth copy of the block on VREF = 0 V from t = 0 the deck's operating point failed at
  slow_cold**, though that copy alone converged. Fix: that copy's VREF is taken away at 10-20 us (vok falls and stays
  low); the uvlo bench holds VREF = 0 V from its operating point.
- **ldo_uvlo's Vbe branch on a pb copy broke three of the trim bench's DC operating points** (CI run on 3c1b68e:
  the offset sweep at fast_hot, -40 C, 3.6 V and the latch deck at tt, -40 C, 3.6 V: "Transient op failed, timestep
  too small" at the bias's HBT; a load-sweep point of held-code seed 10 fell back to a transient op and read VOUT
  60 mV off). No ngspice option tried fixed the first (itl1, gmin, gminsteps, srcsteps, rshunt, reltol, trap, no KLU,
  nodesets on the bias); removing the VREF comparator did not; removing the Vbe branch did. Fix: the branch fed from
  the switched VIN through rhigh; the DC decks get itl1=300 (it fixed the load-sweep case) and treat a fallback to a
  transient op as a failure, no longer as a note.
- **CI's processor time: 181.7 minutes** in that run (33.0 min of wall time), against 150: the supply-order start-up
  runs (ten of them, about 20 minutes), the trim bench (92 minutes of ngspice time, 53 of them in the calibration
  decks) and the failing DC decks' stops. Open (pending: ci_processor_time).
