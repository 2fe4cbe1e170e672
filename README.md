# ductrim-ldo

A 1.2 V, 10 mA linear-regulator macro for IHP SG13G2 that trims its own error-amplifier offset at power-up. It
feeds a chip's 1.2 V sg13_lv domain from a 1 uF external capacitor (10 to 100 mohm ESR), from a 2.5 to 3.6 V input,
over -40 to 125 C. At power-up a StrongARM latch compares the error amplifier's output with its mirror's diode-side
node while both inputs sit at the 0.6 V reference and the pass device is held off; a 6-bit successive-approximation
search in the always-on 1.2 V domain sets a current-steering trim DAC in the amplifier's folding nodes, freezes the
code, raises CAL_DONE and lets VOUT ramp up on a soft-start.

Everything here is transistor level on the kit's devices, hand-written SPICE, one block a file in `spice/`, with the
reason for each size beside the device. The core (`ldo_core`: bias, error amplifier, trim DAC) is drawn by one
klayout.db script on the kit's PCells (`layout/ldo_core.py`), DRC clean and LVS-matched; the regulator's rows
simulate its extracted netlist inside the schematic of the other blocks. The calibration logic is synthesisable
SystemVerilog (`rtl/ldo_cal.sv`), co-simulated with the transistors through ngspice's d_cosim (Icarus).

```
 VREF ─┬───────────────────────────────► inn ┐
       └─► ldo_insel ────────────────────► inp ┤ ldo_ota ── out ──► ldo_buffer ── gate ──► ldo_pass ──► VOUT ──┬── 1 uF + ESR
 fb ───────┘ (calibrating: inp = VREF)    ss ┤  fold_d fold_o        (PMOS follower)        (4.8 mm PMOS)     │   (off chip)
 ▲                   ldo_softstart ──────────┘   ▲     ▲   dio                                                  │
 │                   ldo_trimdac ────────────────┴─────┘    └─► ldo_latch (out vs dio) ─► ldo_lsdn ─► cmp      │
 │                   ▲ t0..t5 (1.2 V)                                                                         │
 └──────────────────── ldo_divider (rppd, 1/2) ◄───────────── ldo_bleed (minimum load) ◄──────────────────────┘
 ldo_bias (beta multiplier + Vbe/R loop) ─► pb pc nb nc iss idac       ldo_uvlo (VIN > 2.44 V vs VREF, VREF > 0.42 V) ─► ldo_lsdn ─► vok
 ldo_cal (SystemVerilog, VDDAON, 2 MHz; clk rst_n en cmp vok) ─► on cal ssh ssr stb ─► ldo_lsup (x5) ─► VIN-level controls
                                                            └─► trim[5:0], CAL_DONE     ▲ fhi/flo
 ldo_aon (VDDAON good, static, on VIN) ─► aob_h: while VDDAON is low, every shifter forced to IDLE, VOUT held at 0
```
The macro is safe in any order of its supplies: while VDDAON is below 0.55-0.71 V a static detector on VIN
(`ldo_aon`) forces every VIN-side control to the logic's IDLE state (bias off, pass gate at VIN, soft-start at 0,
strobe low) and holds VOUT near 0 V; the shifters keep that state until the logic, held in reset by the chip's
power-on reset while VDDAON is low, drives the same levels. VIN good needs VREF above about 0.42 V, so no trim is
taken against a missing reference. VDDAON late or lost, and VREF late, each end in a normal calibration and
soft-start (`docs/supply_order.md`; the datasheet's pin table gives each pin's safe state).

`ldo_core` (bias, error amplifier, trim DAC) is the drawn core; `ldo_top` holds the macro, with two more pins, FB
(the divider's tap) and FBS (the input selector's feedback input), joined outside it (a bench opens the loop there).

## Results

The figures below come from `signoff run` on each configuration in signoff/, as `.ci/run` calls it (through `make
setup test`), on a clean clone of commit e2e26c0 with an empty HOME (2026-12-26): SIGNOFF PASS for both
configurations, 67 of 67 rows met, faults 4 of 4 caught. Rows marked "extracted" ran on the drawn core's extracted
netlist (Magic, capacitance only, the HBT's selft=0 added as in the schematic) inside the schematic of the other
blocks; rows marked "schematic" probe devices and instantiate the schematic leaves, or use no core; "model",
"Icarus" and "flow" name their tools. "Worst" is the worst over the tt, slow_cold (ss, 2.5 V, -40 C, wcs passives)
and fast_hot (ff, 3.6 V, 125 C, bcs passives) corners and the row's conditions. The 30 tt seeds draw other samples
than before this change (ldo_top's new devices come before the core in the draw order), so the offsets moved (the
untrimmed sigma 0.913 -> 1.143 mV).

| row | limit | worst | where | from |
|---|---|---|---|---|
| vout_accuracy: \|VOUT - 1.2 V\| after calibration, 0-10 mA, VIN 2.5/3.6 V, -40/125 C | <= 18 mV | 5.49 mV | tt, 125 C, 3.6 V | extracted |
| offset_trimmed: input offset after the trim, latch included, 30 fixed seeds | <= 1.5 mV | 0.589 mV | tt, seed 1 | extracted |
| offset_untrimmed: sigma at the reset code (stretch, reported) | - | 1.143 mV | tt, 30 seeds | extracted |
| phase_margin: 0 and 10 mA, ESR 10 and 100 mohm | >= 50 deg | 64.1 deg | slow_cold, 10 mA, 10 mohm | extracted |
| stability: 0.1 and 1 mA, both ESR ends | >= 45 deg | 59.3 deg | tt, 0.1 mA, 10 mohm | extracted |
| psrr_1khz at 10 mA | >= 45 dB | 70.1 dB | slow_cold | extracted |
| psrr_1mhz at 10 mA (stretch) | >= 25 dB | 49.6 dB | slow_cold | extracted |
| startup_settle: CAL_DONE high and VOUT within 1% | <= 120 us | 96.4 us | slow_cold, no load | extracted |
| startup_overshoot | <= 1.32 V | 1.204 V | slow_cold, no load | extracted |
| trim_frozen: trim edges after CAL_DONE | 0 | 0 | all | extracted |
| main_typical: \|VOUT - 1.2 V\| after start-up, tt | <= 18 mV | 3.09 mV | tt, 10 mA | extracted |
| main_corners: the same at every corner | <= 18 mV | 4.15 mV | fast_hot, 10 mA | extracted |
| load_step: undershoot, 0 to 10 mA in 1 us | <= 50 mV | 17.0 mV | fast_hot | extracted |
| quiescent: ground current at no load, tt | <= 100 uA | 74.6 uA | tt | extracted |
| bias_startup: every branch of the bias up after VIN at 95%, 10 us and 1 ms ramps | <= 5 us | 0 us | all | schematic |
| model_match: \|VOUT(model) - VOUT(transistors)\| over 0-10 mA | <= 3 mV | 0.037 mV | fast_hot | model against extracted |
| model_offset_yield: 200 model samples within 1.5 mV (stretch) | >= 99 % | 100 % | all | model |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | | Icarus |
| flow_routed / flow_setup / flow_hold (slow and fast, 5% derate) | 0 / >= 0 / >= 0 | 0 / 398.4 ns / 0.103 ns | | flow |
| rule_latchup: LU.b, farthest N+ outside a well from a substrate tie | <= 20 um | 13.3 um | | layout (layout/rules.py) |
| rule_wide_space: wide-metal spacing | 0 | 0 | | layout (layout/rules.py) |

The project's own rows, same run:

| row | limit | worst | where | from |
|---|---|---|---|---|
| vout_accuracy_mismatch: VOUT after calibration over 0-10 mA, 30 fixed seeds | <= 18 mV | 5.21 mV | tt, seed 17 | extracted |
| vout_heldcode: code found at one temperature end, VOUT at the other, 10 seeds each way | <= 18 mV | 6.04 mV | tt, trimmed at -40 C, seed 5 | extracted |
| trim_at_uvlo: trimmed offset when calibrating at VIN = 2.40 V | <= 1.5 mV | 0.542 mV | fast_hot | extracted |
| dac_step_max: largest trim step with mismatch, 30 seeds | <= 1.3 mV | 1.02 mV | tt, seed 7 | extracted |
| sat_margin: smallest Vds - Vdsat of the devices that must be saturated, RUN 0 and 10 mA, calibrating | >= 50 mV | 85.9 mV | fast_hot | schematic |
| bias_restart: the bias enabled with VIN up | <= 5 us | 2.46 us | slow_cold | schematic |
| bias_kick_ramp / bias_kick_restart: the weaker start-up kicker's pull, 10 us ramp / re-enable | >= 120 nA | 239 / 1457 nA | fast_hot | schematic |
| bias_kick_end: the kickers' current once the bias runs, 10 us and 1 ms ramps | <= 1 pA | 0.535 pA | fast_hot | schematic |
| bias_loop_pm: the Vbe/R loop's phase margin, RUN at 10 mA | >= 60 deg | 75.9 deg | slow_cold | schematic |
| beta_loop_gain: the beta multiplier's positive loop gain at DC | <= 0.75 | 0.488 | slow_cold | schematic |
| startup_settle_crossing: ss, wcs passives, 125 C, VIN 2.5 V, 10 mA | <= 110 us | 103.2 us | slow_cold at 125 C | extracted |
| reenable_settle / reenable_overshoot: EN low 150-155 us, 10 mA | <= 100 us / <= 1.32 V | 80.6 us / 1.197 V | tt | extracted |
| uvlo_rise / uvlo_hysteresis, nominal at every corner | 2.40-2.48 V / 50-150 mV | 2.433-2.441 V / 80-84 mV | all | schematic |
| uvlo_rise_mismatch / uvlo_hysteresis_mismatch, 30 seeds | 2.40-2.48 V / 50-150 mV | 2.429-2.447 V / 82-84 mV | tt | schematic |
| uvlo_vref_th / uvlo_vref_th_mismatch: VREF needed for vok | 0.30-0.55 V | 0.4225-0.4275 V / 0.4125-0.4525 V | all / tt, 30 seeds | schematic |
| uvlo_vref_off: vok with VREF at 0 V | -0.1-0.1 V | 24 uV | fast_hot | schematic |
| aon_powerup_safe: controls out of their safe state, VIN ramped 10 us and 1 ms with VDDAON absent | 0 | 0 | all | extracted |
| aon_powerup_vout / aon_absent_vout: VOUT during that ramp / where it rests | <= 100 mV | 0.52 / 9.10 mV | fast_hot | extracted |
| aon_shifters_seeds / aon_shifters_nominal: the shifters alone, 1 ms ramp, 30 seeds at -40 and 125 C | 0 | 0 | tt / all | schematic |
| aon_late_vout / aon_late_settle / aon_late_overshoot: VDDAON 50 and 200 us late, 10 mA | <= 100 mV / <= 120 us / <= 1.32 V | 0.067 mV / 94.9 us / 1.198 V | fast_hot / slow_cold / slow_cold | extracted |
| aon_loss_gate / aon_loss_recal / aon_loss_settle / aon_loss_overshoot: VDDAON lost 10 us in RUN, 10 mA | <= 2 us / >= 6 / <= 120 us / <= 1.32 V | 0 us / 6 / 94.1 us / 1.198 V | all / all / slow_cold / slow_cold | extracted |
| vref_late_strobes / vref_late_first_strobe / vref_late_settle / vref_late_overshoot: VREF 50 us late, 10 mA | 0 / >= 0.59 V / <= 120 us / <= 1.32 V | 0 / 0.600 V / 75.4 us / 1.197 V | tt | extracted |
| dropout_overshoot: VIN to 0 V for 0.5 us in RUN, the logic's outputs held in RUN | <= 1.32 V | 1.253 V | tt, 10 mA | extracted |
| lsb_range_low / lsb_range_high / lsb_tracking (over -40, 27, 125 C) | >= 0.40 / <= 0.70 mV / <= 10 % | 0.481 / 0.579 mV / 8.7 % | tt / slow_cold / slow_cold | extracted |
| pass_current: load at which VOUT falls 2% | >= 45 mA | 82.0 mA | slow_cold | extracted |
| model_vout_accuracy: the model's own \|VOUT - 1.2 V\| over 0-10 mA, parameters from this corner's block runs | <= 18 mV | 5.10 mV | fast_hot | model |
| model_zout: worst \|Zout(model)/Zout(transistors)\|, 100 Hz-10 MHz, 10 mA | <= 3 dB | 0.258 dB | slow_cold | model against extracted |
| model_psrr_1k / model_psrr_1m: \|PSRR(model) - PSRR(transistors)\| at 1 kHz / 1 MHz | <= 3 / <= 6 dB | 0.100 / 3.47 dB | slow_cold | model against extracted |
| core_gain (signoff/ldo_core.toml): the amplifier's DC gain at the calibration point, core alone | 130-175 | 147.3-153.6 | slow_cold / tt | extracted |

Planted faults, each caught by the faults stage at every corner: the bias's start-up leg cut (row bias_kick_ramp),
the feedback tap moved (model_vout_accuracy), the SAR decision inverted (logic_bench), the detector's hold on the
pass gate cut (aon_powerup_safe); in signoff/ldo_core.toml the layout fault (LVS).

signoff/ldo_core.toml: DRC 0 errors in the kit's deck, LVS match, the planted layout fault (an output-side mirror
well tied to the diode side's source) caught by LVS: SIGNOFF PASS. The drawn core is 239 x 569 um
(`docs/ldo_core_layout.png`, from `make layout-png`).

The datasheet (`docs/datasheet.md`) gives the pins with their safe states, the supply order, the calibration
sequence and its timing, and application notes; its electrical-characteristics table (`docs/characteristics.md`) and
curves (`docs/curves/`) are generated from a CI run's folders by `make datasheet` (scripts/datasheet.py), and each
names its run and source (here the CI run on e2e26c0).
Other plots: `docs/startup_tt.png` (start-up at tt, 10 mA, extracted core; `make setup plot` on a fresh clone),
`docs/startup_dip_tt.png` and `docs/startup_entoggle_tt.png` (a VIN dip after CAL_DONE and EN low mid-calibration,
at tt, schematic core, from `make dip` and `make entoggle`), `docs/startup_1ms_tt.png` (a 1 ms VIN ramp at tt from
`make ramp1ms`: the first cut's design, not run again since the repairs), `docs/ldo_cal_layout.png` (the calibration
logic routed by the stock OpenROAD flow, from `make flow`). `docs/supply_order.md` gives the supply-order design and
its review, `docs/uvlo.md` the UVLO's spread, `docs/bias_loops.md` the bias loops; `docs/review.md` the review
findings with their runs, `docs/failures.md` the design failures; `signoff/pending` what is still open.

CI's time: that run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1748 s (29.1 minutes) of wall
time and 188.3 minutes of processor time (186.3 user, 2.0 sys, as `.ci/run` prints them at its end), against 150
(pending: ci_processor_time); the regulator's sign-off stage 1430 s of wall time, its faults stage 230 s. Each
bench's share (`python3 scripts/bench_times.py build/signoff/ductrim_ldo`: each run's time from its first file to its
last, one thread a run, so a run's wall time stands for its processor time; 178 minutes in all):

| bench | runs | minutes |
|---|---|---|
| trim | 65 | 103.1 (101 of them ngspice's own processor time, as the bench notes it: calibration decks 55%) |
| startup | 18 | 40.3 (the ten supply-order runs 23.1: VDDAON late 10.6, lost 10.3, VREF late 2.0) |
| dac_steps | 30 | 8.7 |
| model | 3 | 5.4 |
| loop | 24 | 4.8 |
| vin_dropout | 6 | 2.8 |
| aon_powerup | 6 | 1.9 |
| lsb, aon_shifters (63), load_step, bias_start, flow, imax | | 1.8, 1.4, 1.4, 1.3, 1.3, 1.0 |
| uvlo (33), bias_loop, rules, sat, psrr, logic | | 0.8, 0.7, 0.5, 0.4, 0.3, 0.0 |

Cheaper decks paid for part of the new rows: the start-up bench's clock (a source of time with solver breakpoints
only at its crossings, not at its four corners) and KLU cut its steps by a third, the trim's DC decks solve fewer
points from scratch (maxord=1), the calibration deck has the same clock, and the uvlo bench became DC sweeps; the
new rows still cost more than that saved. The trim bench's DC decks need itl1=300 and fail, rather than note it, when
a point falls back to a transient op. `make setup test` is what `.ci/run` runs, so that run was the README's test
command on a fresh clone with an empty HOME. A second whole run, on 3f9dc98 (later commits: documents, generated
datasheet files, unit tests of scripts/bench_times.py), gave SIGNOFF PASS for both configurations again (67 of 67
rows, faults 4 of 4) in 30.3 minutes of wall time and 198.1 minutes of processor time (196.0 user, 2.1 sys): the same
benches vary by about 5% from run to run on this machine.

## What the project needs
- `signoff` (installed; `signoff help`): the project's sign-off. Only a last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 (with d_cosim and the ivlng bridge), Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts
  (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` (models for ngspice, sg13g2_stdcell).
- KLayout 0.30 (the core's layout script, IHP's PCells), Magic and Netgen (extraction and LVS through signoff).
- GNU patch (the tests apply their planted slips to copies).
- Python 3.11 with numpy and scipy (the measurements, `ldomeas/`), pytest and matplotlib (tests, plots) and the
  klayout module (the rule script, `layout/rules.py`).

## Two commands
On a fresh machine, from the project root:

    make setup plot    # installs the Python packages, runs the start-up at tt (10 mA), writes docs/startup_tt.png
    make setup test    # installs the Python packages, runs the unit tests, draws and extracts the core, then
                       # `signoff run` whole on each configuration in signoff/ (the regulator, the drawn core)

`make setup test` is the test command that CI (`.ci/run`) calls. It runs every bench at the tt, slow_cold and fast_hot
corners, with fixed-seed mismatch runs for the trimmed offset and the DAC's steps, and prints the verdicts;
`signoff/pending` lists what is not met or not built yet. CI's times: above.

## Layout of the project
- `spice/`: the blocks (one subcircuit a file), `ldo_core.sp` and `ldo_top.sp`; `gen_trimdac.py` types out the DAC's
  regular netlist (`ldo_trimdac.sp` is its output).
- `rtl/`: the calibration logic and its d_cosim wrapper; `tests/logic/`: its self-checking bench and reset test.
- `benches/`: plain ngspice decks (startup, with VDDAON late or lost and VREF late as parameters; loop, psrr,
  load_step, bias_start, bias_loop, uvlo, lsb, imax, sat, dac_steps, aon_powerup, aon_shifters, vin_dropout,
  core/gain) and the command benches (`logic.sh`; the trim search, the model and the bias loops are Python commands
  in `ldomeas/`).
- `ldomeas/`: the measurements (numpy, scipy); `tests/`: their unit tests on synthetic waveforms.
- `scripts/`: the datasheet's generator (`datasheet.py`, `make datasheet`), each bench's time from a run's folders
  (`bench_times.py`) and the start-up and layout plots' scripts.
- `tests/slips/`: deliberate slips in the logic and the measurements, each applied to a copy by a test that expects
  it caught.
- `flow/`: the logic through the kit's stock OpenROAD flow.
- `layout/`: the core's layout script (`ldo_core.py`, `make layout` writes build/gds/ldo_core.gds, never committed),
  the project's rule script (`rules.py`: LU.b and the wide-metal spacing), the extraction-only configuration
  (`extract.toml`, `make extract`) and the layout picture's script.
- `signoff/`: the regulator's configuration (kind models, with the locked limits: an unchanged copy), the drawn
  core's (`ldo_core.toml`, kind analog: DRC, LVS and one row on the core alone) and `pending`.
- `docs/`: the review table (`review.md`), design failures (`failures.md`), the datasheet and plots.
- `model/`: the Verilog-A model of the regulator (compiled by OpenVAF at each run of the model bench).
- `benches/blocks/` and `recorded/ductrim_recorded.toml`: each block's shortest bench and the long runs kept out of CI
  (the 1 ms VIN ramp, the VIN dip, EN low mid-calibration, the inrush phase margin, 30 seeds at slow_cold and
  fast_hot, the blocks at the crossings, the passives against the transistors, the UVLO's device mismatch and slow
  ramps: `docs/uvlo.md`), run with `signoff sim` as make targets; they simulate the core's schematic.
