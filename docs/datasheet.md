# ductrim-ldo datasheet

A 1.2 V, 10 mA PMOS-pass linear regulator macro on IHP SG13G2 that trims its own error-amplifier offset at
power-up. The core (bias, error amplifier, trim DAC) is drawn (layout/ldo_core.py: 239 x 569 um, DRC clean and
LVS-matched); the other blocks are schematics with estimated wire loads. Figures below say where they come from:
the extracted core inside the schematic of the other blocks, the schematic alone (rows that probe devices), the
model, or the logic's simulators. Each names the run that made it.

## Pins
| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 2.5-3.6 V | input supply; every device on it is sg13_hv |
| VSS | supply | 0 V | the one ground |
| VREF | input | 0.6 V | reference from the chip; drives MOS gates only (no DC load) |
| VDDAON | supply | 1.08-1.32 V | always-on domain of the calibration logic |
| CLK | input | VDDAON | 2 MHz clock of the calibration logic |
| RST_N | input | VDDAON | reset, asynchronous assert, synchronous release |
| EN | input | VDDAON | enable; low returns the regulator to IDLE |
| VOUT | output | 1.2 V | regulated output, 0-10 mA, 1 uF external capacitor with 10-100 mohm ESR |
| CAL_DONE | output | VDDAON | high once the trim code is frozen and the soft-start has begun |
| FB, FBS | output, input | 0.6 V | the divider's tap (FB) and the input selector's feedback input (FBS): join them at the macro's edge; the pair exists so that a bench can open the loop there. An open FBS leaves the amplifier's input floating in RUN |

## Calibration sequence (t = 0: VIN ramp starts, EN high, reset released)
1. **IDLE** (on = 0, cal = 1, ssr = 1, trim = 32). The pass gate is held at VIN by the buffer's hold-off switch
   from the first millivolts of VIN; the level shifters come up with "on" low. EN high moves the logic to WAIT.
2. **WAIT** (on = 1, cal = 1, ssh = 1). The bias starts (beta multiplier and Vbe/R loop, each with its own
   start-up leg that then turns itself off); the UVLO compares VIN, divided, with VREF and raises vok above 2.43 V.
   The logic counts 16 cycles (8 us) after vok for the bias and the amplifier to settle. vok low here restarts the
   count (the UVLO needs the bias, which IDLE would turn off).
3. **SAR** (6 bits x 6 cycles = 18 us). With the input selector putting VREF on both amplifier inputs, the
   soft-start input held at VIN (off), the pass held off and the amplifier's lag network opened, the StrongARM
   latch compares the amplifier's output with its mirror's diode-side node. For each bit, MSB first: set the trial
   bit, wait three cycles, strobe for one cycle, and at the edge that ends the strobe cycle capture the latch's
   result in one register; the bit stays 1 when the output is below the diode-side node (code still too small).
   The search ends at the largest code that does not overshoot: the residual is 0 to 1 LSB (about 0.5 mV).
4. **PREP** (2 cycles): the soft-start capacitor is reset to 0 while the pass is still held off; the code is frozen.
5. **RUN** (cal = 0, CAL_DONE = 1): the input selector puts the feedback on the amplifier, the buffer drives the pass
   gate, and VOUT follows twice the lower of VREF and the soft-start ramp (a cmim capacitor charged by a 133 nA
   current flat over temperature, so the ramp spreads only with the passives' corners): 0 to 1.2 V in 33-52 us,
   ending without overshoot. EN low, reset
   or vok low returns to IDLE; the trim code changes only in SAR and on a return to IDLE, which reloads 32.

## Performance (CI run of 2026-12-25 on commit fdc2225, extracted core inside the schematic of the other blocks unless said; worst over the tt, slow_cold and fast_hot corners)
| figure | value | condition |
|---|---|---|
| VOUT after calibration | 1.2 V within 5.2 mV (0.43%) | 0-10 mA, VIN 2.5-3.6 V, -40 to 125 C, nominal part |
| VOUT with the code found at the other temperature end | within 5.9 mV | 10 seeds each way, tt |
| input offset after the trim, latch included | see the README (CI run on 91f69f3) | 30 fixed seeds, tt |
| trim step at the input | 0.48-0.58 mV (range at least +-15 mV); largest step with mismatch 1.02 mV | -40, 27, 125 C; 30 seeds at tt |
| amplifier DC gain at the calibration point | 147-154 V/V | core alone (signoff/ldo_core.toml) |
| phase margin | 64.2 deg at 0 and 10 mA; 59.3 deg at 0.1 and 1 mA | ESR 10 and 100 mohm |
| PSRR at 10 mA | 70.1 dB at 1 kHz, 54.7 dB at 1 MHz | |
| start-up: CAL_DONE and VOUT within 1% | 96.0 us; 102.3 us at ss, 125 C, 2.5 V, 10 mA | 10 us VIN ramp, full and no load |
| re-enable (EN low 5 us with VIN up) | settled 80.3 us after EN's rise, peak 1.197 V | tt, 10 mA |
| start-up overshoot | 1.204 V peak | |
| load step 0 to 10 mA in 1 us | 17.0 mV undershoot | ESR 100 mohm |
| quiescent (ground) current | 73.9 uA | no load, tt |
| output current within 2% of the no-load VOUT | 82 mA | slow_cold (344 mA at tt) |
| UVLO | rises at 2.42-2.43 V, 83-98 mV hysteresis | 1 ms ramp, schematic |
| bias start-up | every branch up at once on 10 us and 1 ms ramps; 2.4 us after an enable with VIN up | schematic |
| model against transistors | 0.17 mV at worst | VOUT over 0-10 mA |
