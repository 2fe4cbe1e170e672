# Supply order: what the macro does with VIN, VDDAON, VREF and EN in any order

This note is the plan of the change that makes the macro safe outside the power-up sequence its first benches
wrote down, with the analysis behind each part. Figures name their runs; "schematic" means the blocks' SPICE with
the kit's models and estimated wire loads, "extracted" the drawn core inside that schematic.

## The faults it repairs
- VIN before VDDAON turned the pass fully on. With VDDAON at 0 every ldo_lsup powered up with out low and outb
  high (its 2:1 PMOS ratio and 38 fF of coupling favour that), so cal_hb was high: the buffer's hold-off pull-up was
  off and its drain switch on; on_h was low, the bias off, the amplifier's output floated low and the follower
  pulled the pass gate down. VOUT crossed 1.32 V 11.4 us into a 10 us VIN ramp and ended at 3.30 V (tt).
- VDDAON lost in RUN: a shifter's cross-coupled pair keeps its last state, so on_h stayed high and cal_h low and the
  pass kept running while the DAC's gate drivers on VDDAON dropped every steered unit.
- VREF absent: the UVLO compares VIN/k with VREF, so with VREF at 0 vok rose as soon as the bias ran and the trim was
  taken against a missing reference.

## The design
- **ldo_aon** (new leaf, `vin vddaon vss vout bk aob_h holdb_h`): a static VDDAON-good detector on VIN. A long PMOS from VIN
  whose gate is VDDAON pulls node x up; an NMOS whose gate is VDDAON pulls it down. With VDDAON absent the PMOS has
  its full Vsg = VIN and the NMOS no gate drive at all, so x follows VIN and two inverters on VIN give aob_h = VIN:
  no ratio of devices or coupling capacitance decides it, so no race. With VDDAON up the NMOS (2u/1u at Vgs =
  VDDAON) sinks more than twenty times what the PMOS (0.3u/20u at Vsg = VIN - VDDAON) gives, and aob_h = 0. Its
  threshold is the NMOS's: 0.67 / 0.71 / 0.55 V of VDDAON at tt / slow_cold / fast_hot, below VDDAON's lowest
  1.08 V; its static current with VDDAON up is 0.49 / 0.14 / 0.52 uA (DC runs of the block alone, schematic).
  While aob_h is high, an NMOS (1u/4u) holds VOUT near 0: the pass's off leakage at fast_hot (ff, 125 C, VIN 3.6 V)
  alone lifted VOUT to 0.152 V against the divider (operating point with VIN up and VDDAON absent, schematic).
  A 0.1 pF capacitor from VIN to x lets x follow a VIN ramp of about 1 us before the pull-up could.
- **The dropout hold** (added after the plan's review): a VIN dropout to 0 V with VDDAON up leaves the logic in RUN
  (its vok synchroniser needs 1-1.5 us), and while the bias restarts the dead amplifier lets the follower pull the
  pass gate down: VOUT reached 1.47 V (tt, 10 mA, the logic's outputs held in RUN). ldo_aon's second sense node h
  rises with a fast VIN return through 0.1 pF and is pulled down once the bias delivers current again (the UVLO's
  bias check bk, now a port of ldo_uvlo, with VDDAON up), or slowly by a 15-100 nA sink; its complement holdb_h opens
  a second drain switch of the follower in ldo_buffer and pulls the pass gate to VIN. h has no pull-up, so it sits
  at 0 V in every operating point: a static version (a pull-up against bk) broke the DC operating points of the
  benches. A VIN return slower than about 0.3 V/us does not lift it; the bias then restarts during the ramp.
- **ldo_lsup** gains two ports, `fhi` and `flo`: an hv NMOS on each side of the cross-coupled pair (1u/0.45u, Vgs =
  VIN, ten times the pair's PMOS) forces out high or low. ldo_top drives on, ssh and stb low and cal and ssr high
  from aob_h: the logic's IDLE outputs. cal high is the hold on the pass gate: cal_hb low turns the buffer's
  pull-up on (gate to VIN) and its follower's drain switch off. on low keeps the bias, and with it the amplifier,
  the buffer's current source, the UVLO and the minimum load, off; ssr high holds the soft-start capacitor at 0.
- **Release**: when VDDAON passes the threshold, aob_h falls and the forcing devices let go. Each shifter's pair
  keeps the forced state, which is the logic's reset state; the chip's power-on reset holds RST_N low while
  VDDAON is low and for a while after, so the logic drives the same levels into the shifters' pull-downs until it
  leaves reset. The macro then starts as from a normal power-up: IDLE, WAIT for vok, the calibration, the
  soft-start. No state of the macro survives a VDDAON loss: on its return the trim is searched again.
- **VREF good** (in ldo_uvlo): vok needs VREF above about 0.42 V (a comparator against a Vbe fraction plus a PTAT drop, 0.41-0.44 V) as well as VIN above its threshold; every
  undefined case still lands on vok low. A VREF that comes late holds the logic in WAIT (on high, the pass held
  off by cal), so no strobe is taken before it.
- **UVLO over mismatch**: the comparator's input offset reaches VIN multiplied by the divider's 81/20; its pair and
  mirror are sized for a rising threshold's sigma of at most 8 mV at VIN (23 mV as first drawn), centred near
  2.44 V.

## What the macro does in each order
| order | what happens |
|---|---|
| VIN first, VDDAON later | from VIN about 1 V on every VIN-side control is in its IDLE state and VOUT is held near 0; when VDDAON comes and the logic leaves reset, a normal power-up |
| VDDAON first, VIN later | the logic runs from VDDAON; the shifters are driven from the first volt of VIN; vok waits for VIN above the UVLO's threshold; a normal power-up |
| VDDAON lost with VIN up | within about a microsecond every control is forced to IDLE (pass gate at VIN, bias off, VOUT discharged by the load and the 20 kohm hold); on VDDAON's return, with the logic reset by the chip's power-on reset, a new calibration and soft-start |
| VIN dropout with VDDAON up | the pass gate is held at VIN from VIN's return until the bias delivers again; a logic that saw the dropout recalibrates, one that missed it resumes RUN |
| VREF late | vok stays low, the logic waits in WAIT (bias on, pass held off); when VREF passes about 0.42 V and VIN is good, a normal calibration |
| EN low | the logic returns to IDLE from any state (as before) |

## Benches and rows
- `aon_powerup` (ldo_top, VDDAON at 0 V, the logic's drivers on it, VIN ramped in 10 us and 1 ms, no load): the
  number of VIN-side controls out of their safe state with VIN above 1.0 V (max 0), VOUT's highest value (max
  100 mV), and VOUT at the operating point with VIN up (max 100 mV); 30 fixed seeds on the 1 ms ramp at -40 and
  125 C (max 0 controls out of their state).
- `startup` with VDDAON 50 and 200 us late (10 mA): VOUT before VDDAON reaches 95% (max 100 mV), the time from
  there until CAL_DONE and VOUT within 1% (max 120 us), the overshoot (max 1.32 V); every corner.
- `startup` with VDDAON lost for 10 us at 100 us (in RUN, 10 mA; RST_N low from the loss until 4 us after VDDAON is
  back): the time until the pass gate is within 0.1 V of VIN (max 2 us), the strobes after VDDAON returns (min 6),
  the restart's settling (max 120 us) and the overshoot (max 1.32 V); every corner.
- `startup` with VREF 50 us late (10 mA, tt): strobes before VREF reaches 95% (max 0), settling from there (max
  120 us), the overshoot.
- `uvlo`: rise and hysteresis over 30 fixed seeds; VREF's threshold for vok at every corner.
- `vin_dropout` (ldo_top in RUN from tie cells, VIN to 0 V for 0.5 us with 0.2 us edges, 10 mA and no load, every
  corner): VOUT's peak after the dropout (max 1.32 V).
- Planted fault: the hold on the pass gate (the force on the cal shifter) cut, aimed at `aon_powerup_safe`.

## The plan's review
A fresh reviewer read the specification and this plan and hunted faults with failing cases; docs/review.md lists
its findings (W1-W7) and what was done with each. The dropout hold above answers W1.
