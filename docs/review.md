# Review table

Each finding of the design reviews (of the first plan, of the first cut, of the second phase's plan, and of this
phase's changes), with the run or test that shows it handled, its result, and the run that made the result. The
figures in the tables of the first review and its two cases (R1-R9, cases 1 and 2) come from the first cut's CI run
on the schematic (commit f515dd8); the README gives this phase's CI figures. Later figures say whether they come
from the schematic (transistor-level SPICE of the blocks, kit models, estimated wire loads), from the extracted core
(the drawn ldo_core, capacitance extracted by Magic, inside the schematic of the other blocks) or from the model.
"CI run" means `signoff run` on each configuration in signoff/ as `.ci/run` calls it; "signoff sim" means one bench
at one corner, run while designing.

## First review (R1-R9)

| id | finding | run or test | result | run that made it |
|---|---|---|---|---|
| R1 | out one Vsg(buffer) below the pass gate, dio one Vsg(mirror) below VIN: 7-17 mV at VOUT that the trim never sees | a diode-connected PMOS under each mirror source (two devices near weak inversion, like pass plus buffer), pc from a replica of that stack; out - dio printed by the trim bench; vout_accuracy row | out - dio at 0 / 10 mA: +183 / -212 mV (tt), +153 / -199 mV (slow_cold), +283 / -237 mV (fast_hot), inside +-300 mV; closed-loop offset VOUT/2 - VREF 1.46 mV (tt); vout_accuracy worst 4.78 mV of 18 over VIN 2.5/3.6 V and -40/125 C at every corner | trim bench, `signoff sim ... trim` at each corner (nominal), and the CI run (vout_accuracy) |
| R2 | the SAR decided each bit on the previous bit's comparison (two-flop synchroniser on cmp) | cmp captured by one register at the edge that ends the strobe cycle; 6 cycles a bit | logic bench (`tests/logic/tb_ldo_cal.sv`): the analog model changes cmp only 100 ns into a strobe, and in R2 mode drives the opposite value outside strobes; every offset from -33.5 to +33.5 LSB ends on the expected code: 0 failed checks of 154811. A copy of the RTL with a two-flop synchroniser on cmp failed 786 checks (run once while the bench was built; the copy is not kept). offset_trimmed worst 0.74 mV of 1.5 over 30 seeds at tt | logic bench and offset_trimmed in the CI run |
| R3 | ssh and ssr both high through WAIT and SAR: VIN crowbarred through both switches | ssh/ssr are the two bits of one soft-start register that only ever holds 00, 01 or 10; every output given in every state | the logic bench checks ssh && ssr every cycle and the state table's outputs in every state: 0 failures; a copy of the RTL with both high in WAIT was caught every cycle (run once while the bench was built); the trim bench calibrates with the real soft-start switches (trimmed offset worst 0.74 mV) | logic bench in the CI run; trim bench |
| R4 | one name for the feedback node and a folding node shorted them in a top netlist | folding ports fold_d and fold_o; ldo_top instantiates ldo_core | main_typical met: 3.38 mV of 18 (tt, no load; 2.31 mV at 10 mA); the whole regulator regulates at every corner (main_corners worst 4.55 mV) | startup bench in the CI run |
| R5 | calibration started by a counter, not by VIN: on a slow ramp the SAR ran with VIN near 0 | ldo_uvlo (with VREF, see case 1) gives vok; WAIT counts 16 cycles from vok; vok low returns SAR, PREP and RUN to IDLE (in WAIT it restarts the count: the UVLO needs the bias, which IDLE turns off) | 1 ms VIN ramp at tt, no load: calibration starts after vok (VIN 2.43 V at about 0.74 ms), code 32 found and frozen, no overshoot (peak 1.2042 V), VOUT 2.9 mV from 1.2 V (`docs/startup_1ms_tt.png`). VIN dip to 2.0 V for 10 us at 120 us (after CAL_DONE): vok falls, the logic returns to IDLE, recalibrates (code 32 again) and raises CAL_DONE at 159 us; VOUT holds on the capacitor and never overshoots (peak 1.2041 V, end 2.7 mV from 1.2 V; `docs/startup_dip_tt.png`). EN low for 5 us at 22 us (mid-SAR): back to IDLE (code 32), a new calibration, CAL_DONE at 56 us, VOUT within 1% at 114.5 us, end 3.1 mV from 1.2 V (`docs/startup_entoggle_tt.png`) | `make ramp1ms`, `make dip`, `make entoggle` (recorded, schematic, tt); logic bench |
| R6 | the trim step I_u/gm changes 1.7-2.2x over temperature, so a code found cold is wrong hot | idac is a flat current (PTAT core plus Vbe/R loop, both on rppd) and gm1 comes from the constant-gm core: LSB = I_u/gm1 holds over temperature and process | lsb bench: the LSB over -40, 27 and 125 C at each corner's process: 0.484-0.577 mV, spread +-8.2% at worst (row lsb_tracking, max 10%); code found at one temperature end held at the other (row vout_heldcode, 10 seeds each way at tt and nominal at the other corners): see case 2 | lsb bench and trim bench in the CI run |
| R7 | the trim range was short (LSB allowed down to 0.3 mV: +-9.5 mV) | LSB 0.40-0.70 mV at every corner (range >= +-12.6 mV); input pair at the bias core's low current density | rows lsb_range_low / lsb_range_high: 0.484 to 0.577 mV over the corners and -40/27/125 C (range >= +-15.2 mV); untrimmed sigma 1.23 mV over 30 seeds at tt, trimmed worst 0.74 mV (CI). 30 seeds at slow_cold: untrimmed sigma 1.19 mV, codes 29-38, trimmed worst 0.84 mV; at fast_hot: sigma 1.22 mV, codes 27-39, trimmed worst 0.65 mV; no code railed. The step next to the found code reached 1.0 mV in one slow_cold seed (the DAC's unit mismatch at a carry), which the trimmed offset includes | CI run; `make seeds` (recorded, schematic) |
| R8 | the soft-start ramp spread 4.3:1 with iss from the constant-gm bias; a full-load start at slow_cold needed more than 30 mA of pass | iss is the same flat current as idac (0.1 uA from a PTAT:CTAT mix of 0.27:1); pass 4.8 mm with a wider follower and a minimum load | iss at the ramp's start 117 / 118 / 112 nA (tt / slow_cold / fast_hot); startup_settle worst 98.4 us of 120, no overshoot (1.205 V of 1.32) at every corner, full and no load; output current within 2% of no load: 260 / 66 / 217 mA (row pass_current, min 45) | bias_start bench (iss figure), startup and imax benches in the CI run |
| R9 | the gain of a cascoded stage goes as 1/T^2: the crossover spread 3.8:1, phase margin 37-48 deg | gain set by an rppd R_L (2.4 Mohm) from out to dio, the same material as the bias core's R: A = gm1 R_L/2; a lag network (R_z, C_z) in parallel holds the mid-band gain a third of that | A at the calibration point 125.7 / 101.8 / 131.4 (tt / slow_cold / fast_hot: 40.2-42.4 dB); crossover at 10 mA 233-256 kHz; phase margin 71.5 deg at worst at 0 and 10 mA, 60.2 deg at worst at 0.1 and 1 mA, both ESR ends, every corner | trim bench (gain), loop bench in the CI run |

## Second review of the plan (cases 1 and 2)

| case | what held for the plan | fix | run or test | result | run that made it |
|---|---|---|---|---|---|
| 1 | on a slow ramp at slow_cold a UVLO tripping at 2.1 V let the SAR trim at 2.12-2.17 V, where the amplifier has no headroom, and the code stayed | ldo_uvlo compares VIN, divided by equal rhigh units, with VREF (a port added to the plan's list): rising 2.43 V, about 90 mV of hysteresis | rows uvlo_rise (2.40-2.48 V) and uvlo_hysteresis on a 1 ms ramp with the real bias; row trim_at_uvlo: the trimmed offset when the calibration runs at VIN = 2.40 V | rising 2.421-2.432 V, hysteresis 83-98 mV at every corner; trimmed offset at VIN 2.40 V 0.76 mV at worst (slow_cold), of 1.5 | uvlo and trim benches in the CI run |
| 2 | a part trimmed cold and used hot keeps a correction that grew with the LSB (+-20% allowed: 19 mV in total against 18); no bench showed it | LSB tracking made +-8% by the flat idac against the constant-gm pair (row lsb_tracking, max 10%); a project row holds VOUT with the code found at one temperature end while the part sits at the other, with mismatch | rows lsb_tracking and vout_heldcode (10 seeds trimmed at -40 C and measured at 125 C, 10 trimmed at 125 C and measured at -40 C, at tt; nominal at the other corners) | LSB spread 7.9-8.2%; held-code VOUT error 5.82 mV at worst (tt, trimmed at -40 C, seed 9), of 18; with 30 seeds at slow_cold (trimmed at -40 C, held at 125 C) 7.51 mV, at fast_hot (trimmed at 125 C, held at -40 C) 4.91 mV | lsb and trim benches in the CI run; `make seeds` (recorded) |

## Departures from the architecture, with their reasons
- `ldo_uvlo` has a port `vref` (vin vss vref on_h pb vok_h): an accurate rising threshold of 2.43 V needs a
  reference (second-review case 1).
- `ldo_ota` and `ldo_core` have a port `cal_hb`: it opens the amplifier's lag network while calibrating, so the
  output settles within the three settle cycles (see "Design failures").
- The amplifier's DC gain is gm1 R_L / 2 (gm1 of one input device), not gm1 R_L; R_L is 2.4 Mohm, and a lag network
  R_z C_z in parallel with it keeps the 10 mA crossover near 250 kHz with the out pole above it.
- A leaf block `ldo_bleed` (about 10 uA from VOUT, a copy of the bias current) absorbs the pass device's leakage at
  fast_hot with no load, so the follower can be sized for 45 mA at slow_cold.
- The bias adds a Vbe/R loop on the kit's HBT to the beta multiplier; their PTAT:CTAT mix gives the flat iss and idac.
- In WAIT, vok low restarts the 16-cycle count instead of returning to IDLE (the UVLO needs the bias, which IDLE
  turns off); in SAR, PREP and RUN it returns to IDLE as planned.
- The search keeps the largest code whose correction does not overshoot, so the residual is 0 to 1 LSB (up to
  0.58 mV), not +-0.5 LSB; the trimmed-offset budget of 1.5 mV still holds with the latch included.
- In the trim bench's calibration deck the clock reaches the logic without the kit buffer (it feeds only the
  co-simulated logic's input bridge); the start-up bench keeps it.
- This phase: `ldo_top` has two more pins, fb (the divider's tap) and fbs (the input selector's feedback input),
  joined outside the macro, so that the loop bench opens the loop on the macro's own netlist (C10).
- pc and nc come from replica stacks in `ldo_bias` (a replica of each cascode at its own density over an rppd drop,
  with a source-diode replica for pc); the nb reference runs 4x wider, near weak inversion (C6, C7, V1).
- The soft-start takes the plan's second way: a 133 nA iss flat over temperature into the MIM ramp, its spread left
  to the passives (1.59:1), not a clocked ramp (C1, D2).
- The Vbe/R loop has a 0.6 pF MIM on its collector node, its dominant pole (C2).
- The regulator's rows simulate the extracted core through the project's netlist: Magic's extraction with the HBT's
  selft=0 added, as in the schematic (`make extract`; Magic's netlist carries no such parameter).

## Review of the first cut (C1-C12)

| id | finding | run or test | result | run that made it |
|---|---|---|---|---|
| C1 | start-up settled in 125.7 us at ss, 125 C, VIN 2.5 V, 10 mA: the soft-start's rate spread 2:1 over the crossings | iss made flat over temperature (133 nA +-1% from -40 to 125 C: a PTAT share off pb on a long L and a CTAT share off the Vbe/R loop, 1.15:1), so the ramp spreads only with the rppd and MIM corners (ss reaches 0.6 V in 32.6-51.7 us, 1.59:1, over 54 crossings of process, VIN, temperature and passives); project row startup_settle_crossing (ss, wcs passives, 125 C, VIN 2.5 V, 10 mA, max 110 us) | 104.0 us at that crossing (CAL_DONE 38.3 us, ramp 23.1 mV/us); the fastest crossing (ff, bcs, -40 C, 2.5 V) 77.5 us with 42.0 mA of inrush plus load against 134 mA of pass capability; inrush at ss, bcs, 125 C, 2.5 V: 42.2 mA against 53.1 mA, 26% to spare, not the plan's 30% (pending: inrush_spare) | `signoff sim signoff/ductrim_ldo.toml startup --corner slow_cold --at temp=125 --at rload=120`, `--corner fast_hot --at temp=-40 --at vdd=2.5 --at rload=120`; imax at the same points (schematic); the ss-bcs case by the review of this phase (V2) |
| C2 | EN toggled with VIN up stopped the start-up deck ("timestep too small" at the bias's HBT) | the Vbe/R loop rang at about 125 MHz on each VIN kick (latch strobes) with nothing but device capacitance on its collector node: a 0.6 pF MIM there makes it the loop's dominant pole; every start-up and calibration deck runs at gear, reltol 1e-4 from the start; the trim bench's fallback to other options is gone (one set for every run); rows reenable_settle (max 100 us: the start-up budget less the VIN ramp) and reenable_overshoot (1.32 V) at tt, EN low 150-155 us at 10 mA | both failing cases finish (no load: re-enabled in 29.8 us; 10 mA: 80.1 us); the row's point: 80.3 us, peak 1.197 V; at ss, bcs passives, 125 C, 2.5 V: 74.6 us | `signoff sim signoff/ductrim_ldo.toml startup --corner tt --at ten=150e-6 --at tstop=300e-6 --at rload=120` (schematic); CI run |
| C3 | the bias start-up figure could not fail at slow_cold: with the core's start-up leg cut, idac (0.856 uA) stayed above its floor on the Vbe/R loop alone | benches/bias_start.sp saves each loop's own branch current (the beta multiplier's NMOS copy xna, the Vbe/R loop's follower xm1) beside idac; ldomeas.post holds each to a floor of half its lowest value over 72 crossing runs (0.33, 0.38, 0.40 uA), and up_us is the latest branch to come up (a branch under its floor counts as not up by the end of the run) | healthy: 0 us at every corner on 10 us and 1 ms ramps and at the passive crossings; with tests/faults/bias_startup_cut.patch on a copy: bias_startup 80 us (tt and slow_cold, 1 ms ramp), 6.4 us (fast_hot, 10 us ramp), bias_restart 30 us at every corner | `signoff sim signoff/ductrim_ldo.toml bias_start --corner C` on main and on a patched copy (schematic leaves); tests/test_ldomeas.py::test_up_us, tests/test_ldomeas_post.py::test_bias_start_entry |
| C4 | the bias bench loaded pb with 44% of the macro's gate area and never enabled with VIN up | the bench hangs the buffer (driving the pass gate, with the divider and 1 uF), the minimum load and the UVLO on pb as ldo_top does, and brings on through a kit buffer and the level shifter; param ton steps on with VIN at its final value; project row bias_restart (on 50 us after VIN is up, max 5 us) | re-enable within 1.82 / 2.38 / 1.68 us (tt / slow_cold / fast_hot), all three branches up | bias_start bench, rows bias_startup and bias_restart (schematic leaves) |
| C5 | no bench applied a reset | RST_N held low 0-4 us through the kit buffer in the start-up deck and in the trim bench's calibration deck | every start-up and calibration in the CI run starts from the logic's reset state; CAL_DONE at 35.3-35.8 us in the trim bench | CI run (schematic with the extracted core) |
| C6 | the mirror cascode bias pc did not track: mirror devices in triode at slow_cold (Vds 78 mV, Vdsat 126 mV), the output cascode at fast_hot with no load (47 mV against 283 mV) | pc from a replica stack at the mirror's own densities: a source-diode replica, an rppd drop Vx from a 1 uA of 0.6:0.4 PTAT:CTAT (the mirror's Vdsat plus 60-150 mV), a cascode replica with its body at VIN; source diodes 4x wider, which holds the no-load point of out - dio at +0.03 to +0.14 V; cascodes w=32u. The buffer's current source is judged at 10 mA only: at no load the pass gate sits within 0.2 V of VIN hot, where that source only pulls up (loop crossover near 1 kHz there) | new bench sat and project row sat_margin (min 50 mV at every corner: RUN at 0 and 10 mA, calibrating): see the CI figures in the README; before the repair -43 / -58 / -235 mV (tt / slow_cold / fast_hot) | `signoff sim signoff/ductrim_ldo.toml sat --corner C` (schematic leaves); CI run |
| C7 | the folding sinks were out of saturation at every corner (folding nodes 0.15-0.32 V against Vdsat 0.21-0.35 V) | the nb reference and its copies 4x wider (near weak inversion: the sinks' Vdsat 0.13-0.22 V); NMOS cascodes w=8u; nc from a replica of the NMOS cascode over an rppd drop of a 0.8:0.2 PTAT:CTAT 1 uA, so the folding nodes sit at 0.24-0.35 V, 0.1 V above the sinks' Vdsat and under out's floor at 10 mA; the DAC units' drains follow the folding nodes through their switches, judged with VDDAON at 1.08 V, ss, -40 C (slow_cold) | sinks >= 101 mV and the output NMOS cascode >= 150 mV at 10 mA over the CI corners and the crossings run; DAC units >= 140 mV | sat bench (schematic leaves); `make passives` and the crossings of V1 |
| C8 | VOUT accuracy was judged without mismatch | project row vout_accuracy_mismatch: trim.vout_err_mv with samples = 30 and no `at`, so it shares the 30 runs of offset_trimmed | 2.95-4.65 mV of 18 over 30 seeds at tt (worst seed 9), schematic, before the core was drawn; on the extracted core 4.94 mV at worst (seed 13) | `signoff sim signoff/ductrim_ldo.toml trim --corner tt --samples 30 --at vdd=3.3 --at temp=27`; CI run |
| C9 | the trim DAC's mismatch escaped every row | bench dac_steps: the offset at seven codes gives every carry step from the bit weights (ldomeas/dac.py); project row dac_step_max (30 seeds, max 1.3 mV: the search's residual lies between 0 and the step at the found code, plus the latch's 0.2 mV at most, within 1.5 mV) | largest step 0.935 mV over 30 seeds at tt (seed 27), schematic; the seven-code prediction matched a 64-code sweep of one seed within 12 uV | `signoff sim signoff/ductrim_ldo.toml dac_steps --corner tt --samples 30`; tests/test_dac.py |
| C10 | the loop bench was a hand copy of ldo_top | ldo_top brings the divider's tap (fb) and the selector's input (fbs) out as two pins, joined by every deck outside the macro; the loop bench breaks the loop between them; tests/test_benches.py | phase margin and crossover identical to 5 digits at all 8 points at tt, PSRR and undershoot unchanged | `signoff sim signoff/ductrim_ldo.toml loop psrr load_step --corner tt` (schematic, before and after) |
| C11 | `make setup plot` failed on a fresh clone | iq_ua is the ground current (VIN's current less the VOUT pin's), the same as the quiescent current at no load and meaningful at 10 mA; the post's own checks, not signoff's verdict at the forced 10 mA, gate the plot; a simulation error still fails | `env -i PATH="$PATH" HOME=$(mktemp -d) make setup plot` in a fresh clone: exit 0, docs/startup_tt.png written; a planted bad subcircuit gave exit 2 | fresh clone, this phase (the README's two commands, rerun before stopping) |
| C12 | the no-load VOUT error was read while VOUT still drifted (-12 mV/ms at 200 us, ff, -40 C, 2.5 V) | the start-up bench fits VOUT's slope over its last 20 us (vout_slope_mv_ms) and fails the run's figures above 5 mV/ms; no-load runs last 400 us (VOUT ends its ramp about 2 mV high and settles in about 130 us, with only the minimum load to pull it down); the settled VOUT with the code held is the trim bench's vout_err_mv | ff, -40 C, 2.5 V, no load: fails at 200 us (-12 mV/ms), passes at 400 us (-0.34 mV/ms, 3.42 mV); tt and slow_cold at 200 us read -10.4 and -9.8 mV/ms | `signoff sim signoff/ductrim_ldo.toml startup --corner fast_hot --at temp=-40 --at vdd=2.5 --at rload=1e9 --at tstop=400e-6` (schematic); tests test_startup_vout_slope, test_startup_entry_drifting_vout_fails |

Changed after this table (CI time, see the failures notes "CI time and solver stops"): a trim deck that stops at
the bias's HBT ("timestep too small" at a metastable latch decision) is run again with a smaller step ceiling,
noted in its log (tests/test_trim.py): one fixed list for every run, in which the calibration starts at reltol
1e-3 and tightens to 1e-4, each deck's step ceiling falls, and the trapezoidal rule comes last. The start-up deck keeps reltol 1e-4 (C2); its clock lost the kit buffer (CLK reaches only
the logic stand-in) and takes 50 ns edges.

## Second review of the plan (D1-D5)

| id | finding | run or test | result | run that made it |
|---|---|---|---|---|
| D1 | no pc gives xm2 and xm2c their margins where out sits far above dio | the no-load point moved down (wide source diodes), pc and nc from replica stacks (C6, C7); each corner's own gain sets its VOUT error | row sat_margin at every corner; at the crossings (schematic): ss with bcs passives -40 C 95 mV, 125 C 56 mV; ff with wcs passives 125 C 2.5 V 77 mV, 3.6 V 49.8 mV (pending: sat_margin_crossings); ss 125 C 2.5 V wcs 70 mV; ff 125 C 2.5 V bcs 63 mV | sat bench, `make passives` and `signoff sim ... sat` at those points |
| D2 | an rppd current into a MIM cannot hold the soft-start within +-20% | the budget takes the passives' spread (1.59:1 over 54 crossings); iss flat over temperature | settle 104.0 us at the slowest crossing (<= 110); inrush spare 26% at ss, bcs, 125 C (pending: inrush_spare) | see C1 |
| D3 | ldo_core listed without its leaves' files defines none of its subcircuits | ldo_core is a [[cell]] in both configurations with its layout and the four schematic files; the leaves stay listed for the benches that use them alone (bias_start, sat, uvlo, the model's stage bench); no deck or command bench includes spice/ldo_core.sp (signoff supplies the extracted core) | ldo_core.toml: DRC 0, LVS match; every row of ductrim_ldo.toml that instantiates ldo_top or ldo_core runs on the extracted core | CI run |
| D4 | device probes cannot run on the extracted core; a layout fault needs a build step | the sat and bias_start benches instantiate the schematic leaves and say so in their rows; the layout fault carries build = "make layout" and sits in ldo_core.toml, where LVS catches it | fault layout_mirror_well (one output-side mirror well tied to the diode side's source): caught by LVS | CI run (ldo_core.toml) |
| D5 | the new rows did not fit CI | the crossing and re-enable rows at one corner each, the other crossings recorded (`make passives`, the review's grid); the DAC's steps from seven codes a sample; the trim bench's DC decks on KLU | CI's wall and processor times are in the README; the processor time is over the 150 minutes aimed at (pending: ci_processor_time) | CI run |

## Review of this phase's changes (V1-V5)

One reviewer, with no part in the work, read the specification, the plan and this phase's changes and ran the
benches over a grid of crossings (every process against every passive corner, -40/27/125 C, VIN 2.5/3.6 V, VDDAON
1.08/1.32 V), in a copy of the project (schematic); its configuration and grid scripts are kept in recorded/grid/
(`signoff sim recorded/grid/xing.toml BENCH --corner ss_bcs ...`). Findings, each with its failing case:

| id | failing case | fix | result after the fix | run that made it |
|---|---|---|---|---|
| V1 | the output NMOS cascode fell out of saturation at ss, 125 C, VIN 2.5 V, 10 mA: -66 mV with bcs passives, -0.6 mV with typical ones (nc, a strong-inversion diode on a PTAT current, rose 0.41 V over the crossings) | nc from a replica of the NMOS cascode over an rppd drop (C7) | 56 mV at ss, bcs passives, 125 C, 2.5 V (the row's bound is 50) | `signoff sim recorded/ductrim_recorded.toml sat --corner ss_bcs --at temp=125` (schematic) |
| V2 | inrush plus load 42.2 mA against 53.1 mA of pass capability at ss, bcs passives, 125 C, 2.5 V: 26% to spare, not 30% | not fixed: the clocked ramp (a fixed charge a clock cycle) would remove the passives' spread | open (pending: inrush_spare) | the review's start-up and imax runs at that crossing |
| V3 | bias_startup read 30.5 us at ff, wcs passives, -40 C while the bias ran: the floors were keyed by process and set from one corner each | floors of half the lowest branch current over 72 crossing runs, alike for every process | 0 us at ff_wcs, -40 C; the fault still caught at every corner (C3) | `signoff sim recorded/ductrim_recorded.toml bias_start --corner ff_wcs --at temp=-40` |
| V4 | no-load start-ups at the crossings could not be read at 200 us (VOUT still moving) | no-load runs last 400 us (C12) | ff, wcs, -40 C, no load, 400 us: settle 97.2 us, slope -0.09 mV/ms | the review's start-up runs |
| V5 | calibrating at VIN 2.40 V (the UVLO's lowest rising threshold) the pc sink keeps 31 mV at ss, bcs passives, -40 C | not fixed (below the specified 2.5 V; the trimmed offset there is held by the row trim_at_uvlo) | 30 mV (pending: sat_margin_crossings) | `signoff sim recorded/ductrim_recorded.toml sat --corner ss_bcs --at vdd=2.4` |

The reviewer also noted, without a failing run: ldo_top's fb and fbs pins must be joined by the integrator (an open
fbs leaves the amplifier's input floating in RUN; the datasheet says so); the sat bench judges code 32 only (codes 0
and 63 gave 51.0 and 49.6 mV at ff, wcs, 125 C, 3.6 V, no load); the folding sinks near weak inversion raise their
share of the untrimmed offset (the untrimmed sigma over 30 seeds went from 1.19 to 0.92 mV at slow_cold, see below).

## The model, the logic's bench and the datasheet (M1-M8)
| id | finding | handled by | result | run |
|---|---|---|---|---|
| M1 | only the DC slope of VOUT over load was compared; the model's single OTA pole left out the amplifier's lag network | the model is the loop as the transistors close it, with the lag network's pole and zero fitted from the amplifier's AC block run (8.8 / 26.4 kHz at tt); project row model_zout: worst \|Zout(model)/Zout(transistors)\| from 100 Hz to 10 MHz at 10 mA, output capacitor in (ldo_top in RUN, AC) | 0.243 / 0.258 / 0.178 dB at tt / slow_cold / fast_hot (bound 3 dB); the lag fit within 0.23 dB and 1 deg of the amplifier's response | `signoff sim signoff/ductrim_ldo.toml model --corner C` (model against extracted core and schematic blocks), commit 504afdd |
| M2 | model_psrr_1k_db and model_psrr_1m_db compared with nothing | VIN's paths in the model from AC block runs (out following VIN at the 10 mA level, the stage's two gains from two runs, VIN into inp through the selector, fb's pole); project rows model_psrr_1k (bound 3 dB) and model_psrr_1m (6 dB) against the transistors' PSRR from the same AC run | 1 kHz: 0.0095 / 0.100 / 0.078 dB; 1 MHz: 2.14 / 1.70 / 3.37 dB | same runs |
| M3 | the 200-sample yield ran on a Python SAR with an ideal DAC and a hand estimate of the latch's sigma | `make model-cal` (recorded, not in CI): the model takes a code input; the DAC's bit weights and the latch's trip from 12 mismatch copies each of the core and the latch, 200 samples trimmed by the modelled search and run through the model | tt: untrimmed sigma 1.32 mV (transistors' 30 seeds: 0.91 mV), trimmed worst 0.70 mV (0.648 mV), yield 100%; latch trip sigma 3.72 mV at the latch against the old Pelgrom estimate of 17.4 mV; slow_cold stalled in its code sweep and fast_hot was not run (pending: model_trim_ci, model_untrimmed_spread); CI's model_offset_yield still runs the Python search | `signoff sim recorded/model_cal.toml model_cal --corner tt` (recorded/model_cal.txt), commit 977689c |
| M4 | beta held at the design's 1/2, the tap fault aimed at a parameter held back from the fit, ldo.va's header read VOUT/beta | beta fitted from the divider in the stage run; project row model_vout_accuracy (the model's own \|VOUT - 1.2 V\| over 0-10 mA, max 18 mV); the tap fault now fails that row; the header's equations match the code | 4.14 / 3.81 / 5.10 mV; the tap fault on a copy at tt: 243.3 mV with beta 0.625 (row missed), every other model row still met as the model follows the faulty transistors | `signoff sim signoff/ductrim_ldo.toml model --corner C`; the fault by signoff's faults stage in CI |
| M5 | copies of rtl/ldo_cal.sv with EN ignored in RUN, PREP cut to one cycle, the strobe after two settle cycles, or the reset synchroniser released after one edge passed the logic bench | tests/logic/tb_ldo_cal.sv checks every output and the code each cycle against a reference written from the sequence's table: EN alone and vok alone dropped in each of cycles 1-59 after vok rises and in IDLE, PREP exactly 2 cycles, exactly 4 cycles from a code change to its strobe (1.5x the slowest settling seen, 1.29 us at fast_hot, 125 C, 3.6 V, schematic), the reset's release (2 edges); the four slips and two more (vok ignored in PREP, WAIT of 15 cycles) kept as patches in tests/slips/logic/ and applied to copies by tests/test_logic_slips.py | every slip fails the bench (42 to 17235 failed checks); the product RTL: 221770 checks, 0 failures, 0 unknowns after reset | `python3 -m pytest -q tests/test_logic_slips.py`; `bash benches/logic.sh` (Icarus) |
| M6 | these copies passed every unit test: the trim's worst pick with min for max, the LSB's sign flipped; the model's kol and kline signs flipped, ro doubled, the latch sigma halved; several functions and the decks' own figures had no test | tests on synthetic inputs with known answers, both orders where a worst is picked, garbled inputs that must fail: the trim's latch trip, read_latch, read_cal's change after CAL_DONE, measure() on known phases; the model's local_slope, mc_offsets, fit_drive's refusals, measure() on known blocks; the logic and flow figure parsers (now benches/logic_figures.sh and flow/figures.sh); the lsb, imax and uvlo decks' measurement lines (now in benches/inc/, run on test decks with known crossings); the six slips and seven more kept as patches in tests/slips/meas/ and applied to copies by tests/test_meas_slips.py | all 13 slips caught by the unit tests; the lsb, imax and uvlo figures unchanged by the move (tt, before and after); a deck whose crossing is not found now prints no figure instead of 0 | `python3 -m pytest -q tests`; `signoff sim signoff/ductrim_ldo.toml lsb --corner tt` (and imax, uvlo; schematic) |
| M7 | README and datasheet said every figure came from the schematic; the datasheet said the trim code is never written outside SAR | docs/characteristics.md (generated by scripts/datasheet.py from a CI run) gives each row's source (extracted core, schematic, model, Icarus, flow, layout) read from the run's own netlist or bench, and its runs; each curve's title names its run and source; the datasheet states that the code reloads 32 on every return to IDLE | every row labelled; tests/test_datasheet.py checks the source detection both ways | `make datasheet RUN=... COMMIT=...` (see the table's first line); `python3 -m pytest tests/test_datasheet.py` |
| M8 | the datasheet had no curves | docs/curves/: start-up (VIN, VOUT, CAL_DONE, code on their own axes), load step, loop gain and phase at 0 and 10 mA, PSRR (transistors and model), VOUT over load and over temperature, offset histograms over the 30 seeds; the core's layout picture; the datasheet rewritten as engineering notes (pins, sequence and timing, characteristics, application notes, what has not been run) | generated from the CI run named in each title | `make datasheet` |

## Review of the signed-off macro: supply order and thresholds (T1-T4, T16, T17, E1)
Figures from `signoff sim` runs of one bench at one corner while designing (schematic for the blocks that stay
schematic, extracted core), at the commit named; the CI run on e2e26c0 met every new row at every corner (SIGNOFF
PASS, 67 of 67 rows, faults 4 of 4), and the README gives its worst figures.

| id | finding | handled by | result | run |
|---|---|---|---|---|
| T1 | VIN before VDDAON turned the pass fully on: every ldo_lsup powered up with cal_hb high, the follower pulled the gate down; VOUT crossed 1.32 V at 11.4 us of a 10 us ramp and ended at 3.30 V (tt) | ldo_aon (a static VDDAON-good detector on VIN) forces the five shifters to the logic's IDLE state through new ports fhi/flo of ldo_lsup and holds VOUT near 0 (docs/supply_order.md); bench aon_powerup (ldo_top, VDDAON at 0 V, the logic's drivers on it, VIN ramped in 10 us and 1 ms, no load): rows aon_powerup_safe (controls out of their state with VIN above 1 V, max 0), aon_powerup_vout (max 100 mV), aon_absent_vout (VOUT where it rests with VIN up, max 100 mV); planted fault tests/faults/aon_hold_cut.patch (the cal shifter's force cut) aimed at aon_powerup_safe | 0 controls out of their state; VOUT at most 0.0052 mV on either ramp, resting at 0.0145 mV (tt); before the VOUT hold it rested at 152 mV at fast_hot. The fault: 2 controls out at every corner, VOUT 1.50-3.30 V | `signoff sim signoff/ductrim_ldo.toml aon_powerup --corner C` and on a patched copy, commits ef836d6 and after |
| E1 | VDDAON lost in RUN: the shifters kept their last state, the pass kept running while the DAC's drivers dropped every unit; the shifters' power-up default rested on a ratio and 38 fF | ldo_aon as in T1; the chip's power-on reset asserts RST_N with every loss (benches do); rows aon_late_vout/settle/overshoot (startup bench, VDDAON 50 and 200 us late, 10 mA, every corner), aon_loss_gate/recal/settle/overshoot (VDDAON lost for 10 us at 100 us in RUN at 10 mA, every corner), aon_shifters_seeds and aon_shifters_nominal (ldo_aon and the five shifters as ldo_top wires them, 1 ms ramp, 30 seeds at -40 and 125 C) | VDDAON 50 us late, tt: VOUT 0.049 mV before it, settled 85.9 us after it, peak 1.197 V; 200 us late: settled 94.4 / 79.2 us (slow_cold / fast_hot); loss: the gate at VIN before VDDAON passed 95% (0 us; the logic's reset and then the force), 6 strobes after, settled 85.6 / 94.1 / 78.8 us (tt / slow_cold / fast_hot), peak 1.197 V; shifters 0 out of their state over 60 seeds | `signoff sim ... startup --at taon=... / --at tloss=100e-6` at each corner, `signoff sim ... aon_shifters --corner tt --samples 30` |
| T17 | VREF absent let the calibration run | ldo_uvlo: vok needs VREF above vx (0.42 V, a Vbe fraction plus a PTAT drop; the Vbe branch fed from VIN through rhigh, since a pb copy there broke DC operating points of the trim bench) (docs/uvlo.md); rows uvlo_vref_th, uvlo_vref_th_mismatch, uvlo_vref_off; startup rows vref_late_strobes, vref_late_first_strobe, vref_late_settle, vref_late_overshoot (VREF up 50 us after VIN, 10 mA, tt) | before: 6 strobes before VREF reached 95%, CAL_DONE at 36.3 us with VREF at 0 V (tt); after: VREF threshold 0.4275 / 0.4225 / 0.4275 V (tt / slow_cold / fast_hot), 0.4125-0.4525 V over 30 seeds (sigma 8.2 mV), vok at most 24 uV with VREF at 0 V; VREF 50 us late (tt): 0 strobes before it, the first strobe at VREF 0.600 V, settled 75.4 us after it | `signoff sim ... uvlo --corner C` (commit e2e26c0), `signoff sim ... startup --at tvref=50e-6` before and after (schematic blocks, extracted core) |
| T2 | the UVLO's rising threshold spread over its window with mismatch (sigma 20-23 mV) | comparator pair 20u/5u, mirror 2u/40u, divider 57 units tapped at 14 (docs/uvlo.md, analysis first); the uvlo bench as DC sweeps; rows uvlo_rise, uvlo_hysteresis at every corner and their _mismatch twins with 30 seeds | rise 2.429-2.447 V over 30 seeds at tt, sigma 5.52 mV (5.4 mV expected); nominal 2.439 / 2.441 / 2.433 V, hysteresis 84 / 84 / 80 mV | `signoff sim ... uvlo --corner tt --samples 30` and the other corners (commit 1ca0488 on the branch, schematic) |
| T3 | the bias start-up row could not tell a working start-up leg from a cut one at fast_hot | the kickers' own currents (xs1, xs2; schematic leaves): rows bias_kick_ramp (>= 120 nA on the 10 us ramp), bias_kick_restart (>= 120 nA at a re-enable), bias_kick_end (<= 1 pA once up, both ramps); the cut-leg fault moved to bias_kick_ramp; three slips caught | healthy 447.9 / 478.7 / 239.5 nA on the ramp, 2015 / 2116 / 1454 nA at the re-enable, 2.1e-4 / 2.0e-8 / 0.535 pA after; faulted 8.8 / 8.0 / 53.7 nA: the row fails at every corner; the 1 ms ramp has no floor row (its loops start on leakage: 0.5 pA at fast_hot, healthy) | `signoff sim ... bias_start --corner C` healthy and on a patched copy (commit 1073900, schematic) |
| T4 | the bias loops' stability was not shown | bench bias_loop (docs/bias_loops.md): the Vbe/R loop by double injection at xm1's gate in ldo_top in RUN at 10 mA, the beta multiplier's DC loop gain; rows bias_loop_pm (>= 60 deg), beta_loop_gain (<= 0.75); three slips caught | 77.27 / 75.86 / 79.66 deg at 7.29 / 9.25 / 4.69 MHz; loop gain 0.483 / 0.488 / 0.484 | `signoff sim ... bias_loop --corner C` (commit b6e4560, schematic leaves) |
| T16 | stale comments and missing loads | comments: the amplifier's gain (~150, 147-154), nc (1.055-1.085 V), the pass's 82 mA, the latch's input up to VIN - 1.2 V, ldo_bias's densities from its operating point; wire loads in ldo_top on dio, fb, ss, pb, iss (and the new aob_h, holdb_h, bk); core/gain.sp through real source impedances; blocks/softstart on the real bias's iss; the ground current at fast_hot with 10 mA in the datasheet's table (iq_ua at 10 mA) | core gain unchanged to 5 digits (153.61 / 147.31 / 153.34); soft-start ramp 41.1 / 50.3 / 32.7 us on the real iss; ground current at fast_hot, 10 mA: 107.2 uA (startup run, VDDAON loss case, before the loss) | `signoff sim signoff/ldo_core.toml core --corner C`; `signoff sim recorded/ductrim_recorded.toml blk_softstart` |

## Review of the supply-order plan (W1-W7)
A fresh reviewer read the specification and docs/supply_order.md and hunted faults with failing cases (its decks,
schematic with the extracted core, were not committed). Its ids were V1-V7; here W1-W7, since V1-V5 name an earlier
review.

| id | finding | failing case | handled by | result |
|---|---|---|---|---|
| W1 | VIN lost briefly with VDDAON up: nothing on the VIN side held the pass while the bias restarted; VOUT above 1.32 V | VIN to 0 V for 0.5 us with 0.2 us edges after CAL_DONE: 1.334 / 1.352 V (no load / 10 mA, logic co-simulated, tt); the logic's outputs held in RUN: 1.414-1.453 V (tt) | ldo_aon's hold: a fast VIN return lifts a sense node through 0.1 pF, the bias's return (the UVLO's bias check bk, exported) ends it; ldo_buffer gets holdb_h (a second drain switch and a pull-up on the gate); no static pull-up, so it has no say in any operating point (a static one broke the DC operating points of the benches); bench vin_dropout (the logic's outputs held in RUN by tie cells, the worst case), row dropout_overshoot at every corner, 10 mA and no load | before: 1.468 / 1.426 V (10 mA / no load, tt); after: 1.263 / 1.202 V (tt), 1.205 / 1.203 V (slow_cold), 1.195 / 1.202 V (fast_hot) |
| W2 | the UVLO's VIN threshold follows VREF, so a late or slow VREF lets vok rise at a lower VIN (2.03 V at VREF 0.5 V) and the hysteresis then holds it down to 2.35 V | VIN 2.38 V, VREF 0.5 -> 0.6 V: vok high throughout (tt, slow_cold) | not fixed: a calibration that completes against the settled VREF has VIN above the falling threshold (2.35 V), as one whose VIN sags after vok does; a VIN threshold independent of VREF is not built (pending: uvlo_vref_tracking) | open |
| W3 | "the trim is searched again after a VDDAON loss" rests on the chip's reset, not on the macro | the logic's outputs held in RUN through a 10 us loss: back to RUN with the held code and the soft-start from 0, 0 strobes, VOUT sagged 1.196 -> 0.799 V, no overshoot (tt) | the datasheet states the duty (RST_N asserted whenever VDDAON is below 1.08 V); without it the macro still comes back without an overshoot (the reviewer's run) | stated |
| W4 | a slow VDDAON decay with the reset firing between the detector's threshold and 0.9 V flips on before cal: bias off with the pass enabled for 6.9 / 12.9 / 0.2 us | 100 us decay, reset at 0.75 / 0.85 / 0.70 V; that state held 2 ms: VOUT at most 1.2017 V, gate at least 1.88 V (the amplifier's output floats high) | not changed: harmless in the reviewer's runs at every corner | open (low) |
| W5 | a 1 us VIN ramp outruns the detector's sense node | cal and ssr out of their state for about 70 ns with VIN above 1 V (tt, slow_cold), VOUT under 1 mV | a 0.1 pF capacitor from VIN to the sense node; still 1 / 2 controls late at tt / slow_cold with VOUT at most 0.04 mV; the datasheet asks for VIN ramps of 10 us or slower (rows at 10 us and 1 ms) | stated |
| W6 | vref_late_strobes could pass with almost any VREF threshold (the first strobe comes about 11 us after vok) | timing argument | row vref_late_first_strobe: VREF at the first strobe at least 0.59 V; the datasheet asks VREF to settle within 8 us (the WAIT count) of passing 0.42 V | VREF at the first strobe 0.600 V, 0 strobes before it (tt; CI run on e2e26c0) |
| W7 | with VDDAON between the detector's threshold and 1.08 V in RUN the DAC's drivers starve | not run | outside VDDAON's range; the datasheet asks for the reset below 1.08 V | stated |

## Other recorded runs
- Phase margin at the soft-start's inrush current plus full load (32 mA), both ESR ends: 60.9 deg (tt), 63.3 deg
  (slow_cold), 63.7 deg (fast_hot) at 10 mohm; 75-77 deg at 100 mohm; crossover 0.40-0.49 MHz (`make inrush`:
  the loop bench in the recorded configuration with iload = 32 mA; schematic).
- Each block's shortest bench at the crossings (the commands of `make crossings`; schematic), slow_cold and fast_hot at VIN 2.5 V:
  level-up shifter delay 7.5 / 7.3 ns into 200 fF, output low while VDDAON is absent; level-down shifter 1.0 /
  0.55 ns, output low with VIN absent; latch decisions within 25 / 199 ns of the strobe, kickback on the output
  node 3.3 / 16 mV, under 0.2 mV after 470 / 740 ns (the SAR waits 1.5 us), trip points between -11.5 and -5.5 mV
  (at the input of the amplifier that is under 0.12 mV); UVLO 2.430 / 2.422 V rising, 93 / 83 mV hysteresis; soft-start
  ramp to 0.6 V in 60.5 / 49.5 us at 0.1 uA; input-selector on-resistance 2.0 / 3.3 kohm. Nothing stopped working.
  Passives against transistors (resistor and capacitor corners opposite to the transistors') were not run.

- Passives against transistors (`make passives`; schematic): ss devices with bcs passives at -40 C and ff devices
  with wcs passives at 125 C, VIN 2.5 V: level-up shifter 6.8 / 8.2 ns, level-down 0.98 / 0.55 ns, latch trip points
  -10.5 to -7.5 / -11.5 to -8.5 mV, UVLO 2.429 / 2.423 V rising with 90 / 89 mV of hysteresis, input selector 2.0 /
  3.3 kohm, bias up at once on both ramps; nothing stopped working. The soft-start's ramp at those two is in C1.
- Offsets with 30 seeds after the repairs (`make seeds`; schematic, before the core was drawn): slow_cold (VIN 2.5 V,
  -40 C) trimmed worst 0.875 mV (seed 13), untrimmed sigma 0.918 mV, codes 28-34, VOUT with the code held at 125 C
  7.06 mV at worst; fast_hot (3.6 V, 125 C) trimmed worst 0.647 mV (seed 9), sigma 0.937 mV, codes 28-35, held-code
  VOUT 4.19 mV. No code railed.
- The review's grid (V1-V5, schematic): loop at 216 points (9 process and passive corners, -40/125 C, 2.5/3.6 V, 0,
  0.1 and 10 mA, both ESR ends) at least 59.2 deg; PSRR at 1 kHz at least 52.3 dB (before the nc repair) and at 1 MHz
  58.4 dB; LSB 0.476-0.594 mV with tracking at most 8.96%; UVLO 2.42-2.43 V with 80-99 mV of hysteresis.

## Not run yet
- The start-up at the passive crossings after the nc repair (the review's runs came before it), and 30 seeds at the
  crossings.
- Offsets with 30 seeds on the extracted core at slow_cold and fast_hot (the CI run draws its 30 seeds at tt).
- The trim on the model (`make model-cal`) at slow_cold and fast_hot: at slow_cold its code sweep stalled, fast_hot was
  not started.
