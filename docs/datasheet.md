# ductrim-ldo: engineering notes

## What the macro is
ductrim-ldo is a 1.2 V, 10 mA linear regulator macro on IHP SG13G2 for a chip's 1.2 V sg13_lv domain. It runs from
VIN = 2.5-3.6 V, -40 to 125 C, with a 1 uF output capacitor, and trims its own error-amplifier offset at every
power-up, so VOUT holds 1.2 V within 1.5% without a fuse or a test step.

- The analog macro is `ldo_top` (spice/ldo_top.sp): the bias, the error amplifier (a PMOS-input folded cascode) and
  the 6-bit trim DAC form the drawn core `ldo_core` (layout/ldo_core.py, DRC clean and LVS matched, extracted with
  its capacitance); the input selector, follower buffer, PMOS pass device, divider, soft-start, StrongARM latch,
  UVLO and level shifters are schematics with estimated wire loads.
- The calibration logic `ldo_cal` (rtl/ldo_cal.sv) runs on the always-on 1.2 V domain at 2 MHz; it goes through the
  stock OpenROAD flow on sg13g2_stdcell (`make flow`, docs/ldo_cal_layout.png).
- The core's layout: docs/ldo_core_layout.png (239 x 569 um).

Every figure below names its source and its run: the **extracted core** (the drawn ldo_core inside the schematic of
the other blocks), the **schematic** (benches that use leaf blocks alone or probe devices), the **model**
(model/ldo.va), **Icarus** (the logic's self-checking bench) or the **flow** (OpenROAD on the logic).

## Pins

`ldo_top`, the analog macro. Logic-facing ports are at VDDAON levels; the level shifters inside take them to VIN.

Each pin's safe state is what the netlist gives while VDDAON is absent (below the detector's threshold, 0.55-0.71 V
by corner): ldo_aon forces every VIN-side control to the logic's IDLE state (row aon_powerup_safe), and the same
state holds while the logic is in reset with VDDAON up.

| pin | direction | level | function | safe state (VDDAON absent, or the logic in reset) |
|---|---|---|---|---|
| vin | supply | 2.5-3.6 V | input supply; every device on it is sg13_hv | - |
| vss | supply | 0 V | the one ground | - |
| vref | input | 0.6 V | reference from the chip; drives MOS gates only (no DC load); sets VOUT and the UVLO's threshold; below about 0.42 V it holds vok low, so no calibration starts against a missing reference | - |
| vout | output | 1.2 V | regulated output, 0-10 mA, 1 uF external capacitor with 10-100 mohm ESR | pass off; with VDDAON absent also held near 0 V by ldo_aon's 20 kohm (row aon_absent_vout) |
| vddaon | supply | 1.08-1.32 V | always-on domain: low side of the level shifters, the DAC's gate drivers | below its threshold every control below is forced |
| on | input | VDDAON logic | bias on: low turns the bias, amplifier, UVLO and minimum load off (the pass is held off by cal, not by on) | low |
| cal | input | VDDAON logic | calibration: VREF on both amplifier inputs, pass gate pulled to VIN and its follower's path open, lag network open | high: pass off |
| ssh | input | VDDAON logic | soft-start held at VIN (its input off) | low |
| ssr | input | VDDAON logic | soft-start capacitor reset to 0 | high: ramp at 0 |
| stb | input | VDDAON logic | latch strobe (one 500 ns cycle) | low |
| t0..t5 | input | VDDAON logic | trim code, t0 the LSB; 32 is mid-scale | no effect while the bias is off |
| cmp | output | VDDAON logic | the latch's decision: high when the amplifier's output is above its mirror's diode-side node | low with VDDAON absent; in reset it keeps the latch's last decision (read only in SAR) |
| vok | output | VDDAON logic | VIN good from the UVLO (rising threshold 2.40-2.48 V by project rows uvlo_rise and uvlo_rise_mismatch, about 85 mV of hysteresis, with VREF 0.6 V); low while VREF is under about 0.42 V | low |
| fb | output | 0.6 V | the divider's tap | VOUT/2 |
| fbs | input | 0.6 V | the input selector's feedback input: join it to fb at the macro's edge (an open fbs leaves the amplifier's input floating in RUN); the pair lets the loop bench open the loop there | - |

`ldo_cal`, the calibration logic (VDDAON, sg13g2_stdcell).

| port | direction | function |
|---|---|---|
| clk | input | 2 MHz clock |
| rst_n | input | reset: asynchronous assert, released on the second clock edge after it goes high |
| en | input | enable, through a two-flop synchroniser; low returns the logic to IDLE from every state |
| cmp, vok | input | from ldo_top; vok through a two-flop synchroniser, cmp captured once per bit |
| on, cal, ssh, ssr, stb, trim[5:0] | output | to ldo_top (trim[k] to tk); every output is a flip-flop |
| cal_done | output | high in RUN: the trim code is frozen and the soft-start ramp runs |

## Calibration sequence

| state | on | cal | ssh | ssr | stb | trim | cal_done | cycles at 2 MHz | leaves on |
|---|---|---|---|---|---|---|---|---|---|
| IDLE | 0 | 1 | 0 | 1 | 0 | 32 | 0 | - | EN high (synchronised) |
| WAIT | 1 | 1 | 1 | 0 | 0 | 32 | 0 | 2 to synchronise vok, then 16 (8 us) | the 16th cycle of vok high; vok low restarts the count |
| SAR | 1 | 1 | 1 | 0 | one cycle a bit | MSB first | 0 | 6 bits x 6 = 36 (18 us) | the LSB's decision; vok low: IDLE |
| PREP | 1 | 1 | 0 | 1 | 0 | frozen | 0 | 2 (1 us) | the 2nd cycle; vok low: IDLE |
| RUN | 1 | 0 | 0 | 0 | 0 | frozen | 1 | - | EN low, reset or vok low: IDLE |

- IDLE: the pass gate is held at VIN by the buffer's hold-off switch from the first millivolts of VIN; the level
  shifters come up with "on" low.
- WAIT: the bias starts (beta multiplier and Vbe/R loop, each with a start-up leg that then turns itself off); the
  UVLO compares VIN, divided, with VREF, and VREF with an internal 0.42 V. The count gives the bias and the
  amplifier 8 us to settle. vok low restarts the count rather than leaving WAIT, because the UVLO needs the bias,
  which IDLE turns off.
- SAR: with VREF on both amplifier inputs, the soft-start input held off, the pass held off and the lag network
  open, the latch compares the amplifier's output with its mirror's diode-side node. Each bit takes six cycles: the
  trial bit is set on the edge that decides the bit before, the strobe comes 4 cycles (2 us) after that code
  change and lasts one cycle, the edge that ends the strobe cycle captures cmp in one register, and the next edge
  decides: the bit stays 1 when cmp is low (code still too small). The search ends at the largest code that does
  not overshoot: the residual is 0 to 1 LSB (about 0.5 mV).
- PREP: the soft-start capacitor is reset while the pass is still held off.
- RUN: the selector puts the feedback on the amplifier, the buffer drives the pass gate, and VOUT follows twice the
  lower of VREF and the soft-start ramp (a cmim capacitor charged by a current flat over temperature).
- The trim code is written in SAR and on every return to IDLE, which reloads 32; it is frozen in PREP and RUN
  (row trim_frozen: 0 edges after CAL_DONE in every start-up run).

Timing from the RTL, one character a clock edge after vok rises (0.5 us each; `-` high, `_` low; W WAIT, S SAR,
P PREP, R RUN). The logic bench (Icarus) checks each of these counts: the strobe of every bit, PREP's length and
CAL_DONE's edge.

```
edge      0         1         2         3         4         5         6
          0123456789012345678901234567890123456789012345678901234567890
vok       _------------------------------------------------------------
vok sync  __-----------------------------------------------------------
state     WWWWWWWWWWWWWWWWWWSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSPPRRRRR
trim      32 until edge 18, then a trial bit each 6 edges from 18 to 48; frozen from edge 54
stb       ______________________-_____-_____-_____-_____-_____-________
ssh       ------------------------------------------------------_______
ssr       ______________________________________________________--_____
cal       --------------------------------------------------------_____
cal_done  ________________________________________________________-----
```

- Edge 18 (9 us after vok): SAR starts with code 32 (the MSB's trial); strobes at edges 22, 28, ..., 52.
- Edge 54 (27 us): the LSB decided, PREP. Edge 56 (28 us): RUN, CAL_DONE high.
- At tt on a 10 us VIN ramp to 3.3 V and 10 mA, CAL_DONE rises at 36.8 us and VOUT is within 1% at 86.4 us
  (extracted core, CI run on e2e26c0, docs/curves/startup_tt_10ma.png). The logic bench's CAL_DONE comes 27.86 us
  after the start of its sweep runs (Icarus, same run).

## Supply order
The macro is safe in any order of VIN, VDDAON, VREF and EN. ldo_aon, a static VDDAON-good detector on VIN, forces
every VIN-side control to the logic's IDLE state while VDDAON is below its threshold (0.55-0.71 V by corner) and
holds VOUT near 0 V; the shifters keep that state when VDDAON returns, until the logic, held in reset by the chip's
power-on reset while VDDAON is low, drives the same levels. The UVLO's vok needs VREF above about 0.42 V as well as
VIN above its threshold. docs/supply_order.md gives the design and its analysis.

| order | what the macro does | rows |
|---|---|---|
| VIN first, VDDAON later | from VIN about 1 V every control is in its IDLE state and VOUT stays near 0; when VDDAON comes and the logic leaves reset, a normal power-up | aon_powerup_safe, aon_powerup_vout, aon_absent_vout, aon_shifters_seeds, aon_late_vout, aon_late_settle, aon_late_overshoot |
| VDDAON first, VIN later | the power-up the locked rows run | startup_settle, startup_overshoot |
| VDDAON lost with VIN up | the logic is reset with it; the pass gate goes to VIN at once and stays there; on VDDAON's return a new calibration and soft-start | aon_loss_gate, aon_loss_recal, aon_loss_settle, aon_loss_overshoot |
| VREF late | vok stays low and the logic waits in WAIT (bias on, pass held off); no strobe before VREF; then a normal calibration | vref_late_strobes, vref_late_settle, vref_late_overshoot, and the VREF threshold row of the uvlo bench |
| EN low, then high | back to IDLE from any state, then a new calibration and soft-start | reenable_settle, reenable_overshoot |
| VIN dip below the UVLO | as EN low | recorded run `make dip` |

The chip must hold RST_N low while VDDAON is below 1.08 V and release it only once the clock runs (the benches
release it 4 us after VDDAON is up, and assert it with every loss of VDDAON); without that reset a macro whose logic
kept RUN through a VDDAON loss comes back in RUN with its code and a soft-start from 0 (VOUT sagged to 0.80 V at tt,
10 mA, without an overshoot, in the plan's review). VIN should ramp in 10 us or slower (the rows run 10 us and
1 ms; at 1 us a control lags for tens of ns with VOUT unmoved). VREF should settle within 8 us (the WAIT count) of
passing 0.42 V, since the first strobe follows about 11 us after vok. A VIN dropout to 0 V with VDDAON up is held
by ldo_aon until the bias is back (row dropout_overshoot).

## Characteristics
The table is generated: docs/characteristics.md (`make datasheet`, here from the CI run on e2e26c0), min / typ / max
over the CI corners (tt; slow_cold: ss, wcs passives, VIN 2.5 V, -40 C; fast_hot: ff, bcs passives, VIN 3.6 V,
125 C) and every point and seed the rows run, each with its condition, limit, source and runs, from one CI
run. The table is the reference for every figure; the few figures quoted in these notes name their run.

## Curves
All from the CI run on e2e26c0 (`make datasheet RUN=... COMMIT=e2e26c0`); each title names its run and source.

- docs/curves/startup_tt_10ma.png: start-up at tt, 10 mA: VIN, VOUT, CAL_DONE and the trim code on their own axes.
  The start-up deck saves no v(vin), so the VIN axis shows the deck's source ramp (0 to 3.3 V in 10 us), before the
  source's 0.1 ohm and the 1 uF input capacitor.
- docs/curves/load_step.png: the load step at every corner, ESR 100 mohm.
- docs/curves/loop_gain_tt.png: loop gain and phase at tt, 0 and 10 mA, ESR 10 and 100 mohm.
- docs/curves/psrr.png: PSRR over frequency at 10 mA, transistors and the model, every corner (rows model_psrr_1k
  and model_psrr_1m hold the model within 3 dB at 1 kHz and 6 dB at 1 MHz).
- docs/curves/vout_load_tt.png: VOUT over load at tt, at -40 and 125 C and VIN 2.5 and 3.6 V with the code found
  there (the held-code row's runs measure the other end only; its figures are in the table).
- docs/curves/vout_temp.png: VOUT at no load and 10 mA over temperature at each corner's process and VIN.
- docs/curves/offset_hist_tt.png: untrimmed (code 32, signed) and trimmed offsets over the 30 tt seeds.
- docs/ldo_core_layout.png: the drawn core; docs/ldo_cal_layout.png: the logic after the flow.

## Application notes
- Output capacitor: 1 uF with 10-100 mohm ESR. The loop bench runs both ends with 0.5 nH of ESL; the load-step
  bench uses 100 mohm. A capacitor outside that ESR range has not been run.
- Input capacitor: 1 uF (10 mohm ESR, 1 nH) at VIN beside the macro, as the start-up and trim benches use, fed
  through 0.1 ohm. The loop, PSRR and load-step benches feed VIN through 0.1 ohm without it.
- Reference: VREF 0.6 V, a gate load only; the benches feed it through 1 kohm. It sets VOUT (2 x VREF) and the
  UVLO's threshold (VIN divided against VREF); with VREF under about 0.42 V (absent) vok stays low and the
  calibration does not start. It may come after VIN: vok waits for it (row vref_late_strobes).
- Always-on domain: VDDAON (1.08-1.32 V) supplies the logic, its clock and reset, and the level shifters' low side.
  It may come before or after VIN, or go away with VIN up (see Supply order).
- EN: high enables; low returns the logic to IDLE from any state (bias off, pass gate at VIN, code 32), and a later
  high recalibrates and soft-starts again. A VIN dip below the UVLO does the same (recorded run `make dip`,
  schematic, docs/startup_dip_tt.png).
- FB and FBS: join them at the macro's edge.
- Reset: hold RST_N low until VDDAON and the clock run (the benches hold it 4 us, 8 cycles, after VDDAON is up),
  and assert it whenever VDDAON drops below 1.08 V.

## What has not been run
- The start-up at the passive crossings after the nc repair, and 30 seeds at the crossings.
- Offsets with 30 seeds on the extracted core at slow_cold and fast_hot (the CI run draws its seeds at tt).
- Open items of signoff/pending: the soft-start's spare at one crossing (inrush_spare), the saturation margins at
  two recorded points (sat_margin_crossings), the trim's centring (trim_centring), the trim on the model in CI and
  at the corners (model_trim_ci), the model's untrimmed spread (model_untrimmed_spread), VOUT over the whole VIN
  and temperature range on the model (model_vout_records), the fast mode (fast_mode), and Magic's netlist of the
  HBT (extraction_selft).
- The supply-order rows at the crossings (they run at the three CI corners), the VIN dropout with the logic
  co-simulated (the row holds the logic's outputs in RUN, the worse case), VDDAON lost without RST_N.
- Not run at all: a stopped clock, an output capacitor outside 10-100 mohm ESR, the regulator's noise; VDDAON
  falling slowly through its threshold (the benches drop it in 1 us); VDDAON lost with RST_N left high.
