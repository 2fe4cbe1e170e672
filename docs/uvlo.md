# ldo_uvlo: the rising threshold's spread over mismatch

The first cut's UVLO (81 equal rhigh units, tap 20 units above the foot, PMOS pair 4u/2u, NMOS mirror 1u/4u) spread
its rising threshold over most of the 2.40-2.48 V window of the row uvlo_rise: 2.396-2.459 V over 30 fixed seeds at
tt, sigma 20.3 mV, mean 2.4246 V (schematic; `signoff sim signoff/ductrim_ldo.toml uvlo --corner tt --samples 30`,
the 1.5 ms ramp bench of commit 31dabd1). At +-3 sigma that is 2.36-2.49 V.

## Where the spread comes from

The comparator trips where the tap equals VREF plus the comparator's input offset; VIN = (VREF + Vos) x N/T (N
units in all, T below the tap), so an offset reaches VIN multiplied by N/T (81/20 = 4.05).

Pelgrom figures of the kit (libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib and sg13g2_moshv_mod_mismatch.lib):
sigma(Vt) = 7 mV um / sqrt(WL) for sg13_hv_nmos and 4.5 mV um / sqrt(WL) for sg13_hv_pmos (delvto), plus a current
factor spread of 0.5 % um and 0.4 % um / sqrt(WL) and 3 nm of w and l. For the divider (resistors_mod_mismatch.lib):
rhigh's sheet resistance 5 % um / sqrt(WL) a unit.

The block run `signoff sim recorded/ductrim_recorded.toml blk_uvlo_match --corner tt --samples 30`
(benches/blocks/uvlo_match.sp, schematic) holds each geometry as a pair of diode-connected copies at 0.25 uA, the
current of one pair or mirror device at the trip, and prints the Vgs difference of each pair (all of the kit's
terms together), each geometry's gm, and the divider's own threshold (0.6 V x VIN / tap, no current in the
comparator). Over its 30 seeds:

| geometry | sigma(dVgs), kit's delvto alone | sigma(dVgs), block run | gm at 0.25 uA |
|---|---|---|---|
| PMOS 4u/2u (first pair) | 2.25 mV | 2.15 mV | 3.79 uS |
| NMOS 1u/4u (first mirror) | 4.95 mV | 6.12 mV | 2.68 uS |
| PMOS 20u/5u | 0.64 mV | 0.75 mV | 4.47 uS |
| NMOS 2u/40u | 1.11 mV | 1.12 mV | 1.41 uS |
| divider, 81 units w=1u l=30u: VIN at which tap = 0.6 V | 4.4 mV (sheet resistance alone) | 4.63 mV | |

The mirror's mismatch is a current error; referred to the input it is divided by the pair's gm and multiplied by
the mirror's: sigma(Vos) = sqrt(sigma_pair^2 + (gm_n/gm_p x sigma_mirror)^2).

First cut: gm_n/gm_p = 2.68/3.79 = 0.71; sqrt(2.15^2 + (0.71 x 6.12)^2) = 4.83 mV at the comparator's input,
x 4.05 = 19.6 mV at VIN; with the divider's 4.63 mV, 20.1 mV. The 30 seeds gave 20.3 mV: the mirror (4.3 mV at the
input) is most of it, the pair (2.15 mV) next, the divider third.

## Sizing

Target: sigma <= 8 mV at VIN in all, which leaves sqrt(8^2 - 4.6^2) = 6.5 mV, 1.6 mV at the input, for the
comparator; sized for half of that.
- Pair: 20u/5u (100 um2 a device): 0.75 mV. Its Vsg at 0.25 uA (0.67 V at tt, 0.48-0.80 V over the corners)
  barely changes: it works nearer weak inversion (gm/I 17.9 against 15.1).
- Mirror: 2u/40u, long and in strong inversion (gm/I 5.6): its own spread falls to 1.12 mV and its gm to 1.41 uS,
  so gm_n/gm_p = 1.41/4.47 = 0.32 and its share at the input to 0.35 mV. Its Vgs (0.92 V at tt, 0.82 V at fast_hot)
  keeps the pair's drains 0.26 V or more below the tail.
- Stage 2 (common source into a rhigh load): its own offset is divided by stage 1's gain and stays under 0.1 mV.
- Comparator: sqrt(0.75^2 + (0.32 x 1.12)^2) = 0.83 mV at the input.
- Divider: 57 equal units (w=1u l=44u, about the same total area and so the same 4.6 mV at VIN), tap 14 units above
  the foot: rising threshold 0.6 x 57/14 = 2.443 V, near the middle of 2.40-2.48 V; the top 2 units shorted while
  VIN is good: falling 0.6 x 55/14 = 2.357 V, 86 mV of hysteresis.
- Expected at VIN: 0.83 mV x 57/14 = 3.4 mV from the comparator, sqrt(3.4^2 + 4.6^2) = 5.7 mV in all, +-3 sigma
  = +-17 mV about 2.443 V.

The divider is now the larger share. Units twice as wide and long (four times the area) would halve it; left as it
is, since 5.7 mV meets the 8 mV aimed at.

The supply current is kept: the comparator's tail stays at 0.5 uA and the divider at about 3.6 Mohm.

## Result (commit 858f6ec's ldo_uvlo, 4cfa54b's bench)

All figures here are schematic (ldo_uvlo, ldo_bias, ldo_softstart, ldo_lsdn and a kit buffer).

The new divider alone (`blk_uvlo_match`, 30 seeds, tt): 4.19 mV at VIN. With the comparator's 3.4 mV the spread
expected is sqrt(3.4^2 + 4.19^2) = 5.4 mV.

`signoff sim signoff/ductrim_ldo.toml uvlo --corner tt --samples 30` (the DC sweeps below, 30 fixed seeds):

| figure | nominal | 30 seeds: min - max | mean | sigma |
|---|---|---|---|---|
| rising threshold rise_v | 2.439 V | 2.429 - 2.447 V | 2.4383 V | 5.52 mV |
| falling threshold fall_v | 2.355 V | 2.345 - 2.365 V | 2.3555 V | 5.32 mV |
| hysteresis hyst_mv | 84 mV | 82 - 84 mV | 82.8 mV | 1.0 mV |
| VREF threshold vref_th_v | 0.4225 V | 0.4075 - 0.4475 V | 0.4253 V | 8.78 mV |

sigma 5.52 mV against the 5.4 mV expected (and 20.3 mV before); +-3 sigma is 2.422-2.455 V, inside 2.40-2.48 V. The
thresholds are read on 2 mV steps (within 1 mV); the hysteresis on 2 mV steps too.

At the corners (same command, `--corner slow_cold` and `--corner fast_hot`, `--samples 0`):

| corner | rise_v | fall_v | hyst_mv | vref_th_v | vok at VREF = 0 |
|---|---|---|---|---|---|
| tt (27 C, VIN 3.3 V) | 2.439 V | 2.355 V | 84 | 0.4225 V | 0.1 uV |
| slow_cold (ss, wcs, -40 C, 2.5 V) | 2.441 V | 2.357 V | 84 | 0.4225 V | 5 nV |
| fast_hot (ff, bcs, 125 C, 3.6 V) | 2.433 V | 2.353 V | 80 | 0.4225 V | 24 uV |

Recorded, outside CI (`make uvlo-records`, recorded/ductrim_recorded.toml): the crossings ss_bcs (ss, bcs passives,
-40 C, 2.5 V): 2.439 / 2.357 V, 82 mV, VREF 0.4275 V; ff_wcs (ff, wcs, 125 C, 2.5 V): 2.435 / 2.355 V, 80 mV,
0.4075 V; ss with wcs passives at 125 C: 2.435 / 2.355 V, 80 mV, 0.4075 V; ff with bcs passives at -40 C: 2.439 /
2.357 V, 82 mV, 0.4325 V. 30 seeds at slow_cold (`signoff sim signoff/ductrim_ldo.toml uvlo --corner slow_cold`,
which runs the rows' seeds there): rise 2.431-2.449 V (sigma 5.6 mV), VREF threshold 0.4075-0.4425 V (sigma 8.6 mV).

## VREF good

ldo_uvlo compared VIN/k with VREF alone, so with VREF at 0 V it called any VIN good once the bias ran, and the
calibration could start without a reference. VIN good now also needs VREF above vx: a second PMOS-pair comparator
(0.25 uA tail from pb) holds VREF against vx and its output gates a second foot switch in the stage-2 pull-down, in
series with the bias check's (every undefined case still leaves o2 high and vok_h low). vx = Vbe R2/(R1 + R2) + I
R1||R2: an HBT's Vbe divided by rppd plus a PTAT copy of pb on the same rppd, so that neither the resistor corner
(rppd against the bias's rppd) nor temperature moves it much: vx 0.41-0.44 V over tt, ss and ff devices with either
passive corner, -40 to 125 C, VIN 2.4-3.6 V (schematic: DC operating points of ldo_bias with these devices, in
scratch decks during the design that are not committed). The threshold in the bench above: 0.4225 V at all three
corners, 0.4075-0.4325 V at the four crossings, sigma 8.8 mV over 30 seeds at tt, which by estimate is mostly the
bias's own mismatch (pb's current is n UT ln4 / R: a 2.5 mV offset between the beta multiplier's 4u/4u NMOS mirror
devices is 5% of its 47 mV). vx made only of pb times rhigh (the first attempt, the same scratch decks) spread
0.37-0.60 V over those corners and temperatures.

Later change (after the whole regulator's CI run on 3c1b68e): the Vbe branch took its 0.5 uA from a copy of pb, and
with it the macro's DC operating points failed in three of the trim bench's 65 runs (the offset sweep at ff, -40 C,
3.6 V and the latch deck at tt, -40 C, 3.6 V found no operating point, trouble at the bias's HBT; a load sweep point
of one held-code seed fell back to a transient op). Cutting that branch's copy let them converge; the branch is now
fed from the switched VIN through 3.5 Mohm of rhigh (0.4-0.8 uA over VIN and corners, moving Vbe by about 6 mV and vx
by about 3 mV). With it: VREF threshold 0.4275 / 0.4225 / 0.4275 V at tt / slow_cold / fast_hot, 0.4125-0.4525 V over
the 30 seeds at tt (sigma 8.2 mV); the VIN thresholds unchanged (`signoff sim signoff/ductrim_ldo.toml uvlo --corner
C`, commit e2e26c0, schematic). A PTAT vx alone (the branch removed, R2 1.6 Mohm) gave 0.2825 / 0.3825 / 0.5325 V,
outside the rows' 0.30-0.55 V window at slow_cold. The supply current figures below are from before that change.

The bias check that was there (a 1 uA copy of pb into 1.36 Mohm) now carries 0.25 uA into 3.3 Mohm on top of vx,
and the Vbe branch 0.5 uA: ldo_uvlo draws 3.04 uA at tt, VIN 3.3 V (block bench `blk_uvlo`, case C, pb from a 1 uA
bench diode) against 3.06 uA before; 0.79 nA with on_h low (0.8 pA before). The macro's ground current at tt with no
load: 73.90 uA (`signoff sim signoff/ductrim_ldo.toml startup --corner tt --at rload=1e9 --at temp=27 --at ten=1
--at tstop=400e-6`, extracted core), as in the CI run on a915839 (73.9 uA).

## The bench: DC sweeps against a slow ramp

benches/uvlo.sp sweeps VIN from 2.2 V up to 2.7 V and back down in 2 mV steps (each point starts from the one
before, so the sweep down stays on the good branch until it ends at the falling threshold), then VREF from 0 to
0.6 V in 5 mV steps with VIN at the corner's value. The comparator's delay has no part in it. Held against
benches/uvlo_ramp.sp (the same circuit in a transient, VIN 2.2 to 2.7 V and back, `signoff sim
recorded/ductrim_recorded.toml uvlo_ramp --corner tt --at tramp=...`):

| tt, nominal | rise_v | fall_v | hyst_mv |
|---|---|---|---|
| DC sweeps (2 mV steps) | 2.439 V | 2.355 V | 84 |
| ramp 0.05 V/ms (10 ms each way) | 2.4392 V | 2.3551 V | 84.1 |
| ramp 0.5 V/ms (1 ms each way) | 2.4414 V | 2.3524 V | 89.0 |
| ramp 2.7 V/ms (block bench `blk_uvlo`, bench pb) | 2.4450 V | 2.3472 V | 97.8 |

The slow ramp agrees with the DC sweeps within their resolution; faster ramps read later by the comparator's delay
(about 2.5 us at 2.7 V/ms; with a 2u/20u stage-2 device on o1 it was about 6 us, hence 1u/5u).

Processor time (user + sys, `/usr/bin/time` around `signoff sim -j 1`, its own overhead included): 45.9 s at tt with
the nominal run and 30 seeds, 3.2 s at slow_cold and 2.2 s at fast_hot; the 1.5 ms ramp it replaces took 3.7 s at
tt. CI's new total for the bench: about 51 s, about 40 s more than before.

## Calibration at VIN = 2.40 V

The row trim_at_uvlo calibrates at VIN = 2.40 V, under the new nominal rising threshold (2.44 V) but inside the
hysteresis. The calibration still runs there: with on_h low the divider's foot is open and the tap sits at VIN, so
when the logic enables the bias the comparator starts on the good side and the hysteresis holds it. `signoff sim
signoff/ductrim_ldo.toml trim --samples 0 --at vdd=2.4` (extracted core): trimmed offset 0.601 / 0.059 / 0.542 mV
at tt / slow_cold / fast_hot, CAL_DONE at 36.8 / 37.3 / 38.3 us; CI's run on a915839 gave 0.601 and 0.059 mV at tt
and slow_cold. That start rests on the order of events (VIN up before the logic enables the bias); on a slow VIN
ramp to 2.40 V with the bias already on, the comparator follows VIN on the not-good side and vok stays low.
