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
