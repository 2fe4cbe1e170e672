# ductrim-ldo

A 1.2 V, 10 mA linear-regulator macro for IHP SG13G2 that trims its own error-amplifier offset at power-up. It
feeds a chip's 1.2 V sg13_lv domain from a 1 uF external capacitor (10 to 100 mohm ESR), from a 2.5 to 3.6 V input,
over -40 to 125 C. At power-up a StrongARM latch compares the error amplifier's output with its mirror's diode-side
node while both inputs sit at the 0.6 V reference and the pass device is held off; a 6-bit successive-approximation
search in the always-on 1.2 V domain sets a current-steering trim DAC in the amplifier's folding nodes, freezes the
code, raises CAL_DONE and lets VOUT ramp up on a soft-start.

Everything here is transistor level on the kit's devices (schematic; nothing is drawn yet), hand-written SPICE, one
block a file in `spice/`, with the reason for each size beside the device. The calibration logic is synthesisable
SystemVerilog (`rtl/ldo_cal.sv`), co-simulated with the transistors through ngspice's d_cosim (Icarus).

```
 VREF ─┬───────────────────────────────► inn ┐
       └─► ldo_insel ────────────────────► inp ┤ ldo_ota ── out ──► ldo_buffer ── gate ──► ldo_pass ──► VOUT ──┬── 1 uF + ESR
 fb ───────┘ (calibrating: inp = VREF)    ss ┤  fold_d fold_o        (PMOS follower)        (3.84 mm PMOS)    │   (off chip)
 ▲                   ldo_softstart ──────────┘   ▲     ▲   dio                                                  │
 │                   ldo_trimdac ────────────────┴─────┘    └─► ldo_latch (out vs dio) ─► ldo_lsdn ─► cmp      │
 │                   ▲ t0..t5 (1.2 V)                                                                         │
 └──────────────────── ldo_divider (rppd, 1/2) ◄───────────── ldo_bleed (minimum load) ◄──────────────────────┘
 ldo_bias (beta multiplier + Vbe/R loop) ─► pb pc nb nc iss idac       ldo_uvlo (VIN > 2.43 V vs VREF) ─► ldo_lsdn ─► vok
 ldo_cal (SystemVerilog, VDDAON, 2 MHz; clk rst_n en cmp vok) ─► on cal ssh ssr stb ─► ldo_lsup (x5) ─► VIN-level controls
                                                            └─► trim[5:0], CAL_DONE
```
The drawn core will be `ldo_core` (bias, error amplifier, trim DAC); `ldo_top` holds the macro.

## Results

RESULTS_TABLE

## What the project needs
- `signoff` (installed; `signoff help`): the project's sign-off. Only a last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 (with d_cosim and the ivlng bridge), Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts
  (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` (models for ngspice, sg13g2_stdcell).
- Python 3.11 with numpy and scipy (the measurements, `ldomeas/`), pytest and matplotlib (tests, plots).

## Two commands
On a fresh machine, from the project root:

    make setup plot    # installs the Python packages, runs the start-up at tt (10 mA), writes docs/startup_tt.png
    make setup test    # installs the Python packages, runs the unit tests, then `signoff run` whole

`make test` is the test command that CI (`.ci/run`) calls. It runs every bench at the tt, slow_cold and fast_hot
corners, with a fixed-seed mismatch run for the trimmed offset, and prints the verdict; `signoff/pending` lists
what is not met or not built yet. CI's wall time: CI_TIME.

## Layout of the project
- `spice/`: the blocks (one subcircuit a file), `ldo_core.sp` and `ldo_top.sp`; `gen_trimdac.py` types out the DAC's
  regular netlist (`ldo_trimdac.sp` is its output).
- `rtl/`: the calibration logic and its d_cosim wrapper; `tests/logic/`: its self-checking bench and reset test.
- `benches/`: plain ngspice decks (startup, loop, psrr, load_step, bias_start, uvlo, lsb, imax) and the command
  benches (`logic.sh`; the trim search and the model are Python commands in `ldomeas/`).
- `ldomeas/`: the measurements (numpy, scipy); `tests/`: their unit tests on synthetic waveforms.
- `flow/`: the logic through the kit's stock OpenROAD flow.
- `signoff/`: the configuration, the locked limits (an unchanged copy) and `pending`.
- `docs/`: the review table (`review.md`), design failures (`failures.md`), the datasheet and plots.
