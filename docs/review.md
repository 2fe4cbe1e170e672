# Review table

Each finding of the design review of the first plan ("Design review of the architecture (first plan)") and each case
of the second review of the plan, with the run or test that shows it handled, its result, and the run that made
the result. All circuit figures come from the schematic (transistor-level SPICE of the blocks, kit models, estimated
wire loads); nothing is drawn yet. "CI run" means `signoff run signoff/ductrim_ldo.toml` as `.ci/run` calls it;
"signoff sim" means one bench at one corner, run while designing.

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

## Not run yet
- Passives against transistors at the crossings.
- Everything on an extracted layout: the core is not drawn yet.
