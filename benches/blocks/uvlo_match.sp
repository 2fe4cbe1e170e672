block bench uvlo_match: Vgs mismatch of ldo_uvlo's comparator devices at their operating current
* One pair of diode-connected copies a geometry, each copy fed 0.25 uA (one pair or mirror device at the trip) from
* a bench source: with mismatch (--samples N) each copy draws its own Vt, current factor and w/l, and the spread of
* the printed difference over the samples is sqrt(2) x the geometry's sigma(Vgs). Also prints each geometry's Vgs
* and gm (uS) there. PMOS sources at VIN = {vdd}.
* The divider alone: ldo_uvlo at VIN = 2.0 V with no bias current (pb at VIN: o2 high, the hysteresis switch off, no
* current in the comparator), div_th_v = 0.6 V x VIN / tap, the VIN at which the tap would reach VREF.
vs vsup 0 {vdd}
* the first cut's pair (4u/2u) and mirror (1u/4u)
ipa1 dpa1 0 0.25u
xpa1 dpa1 dpa1 vsup vsup sg13_hv_pmos w=4u l=2u
ipa2 dpa2 0 0.25u
xpa2 dpa2 dpa2 vsup vsup sg13_hv_pmos w=4u l=2u
ina1 vsup dna1 0.25u
xna1 dna1 dna1 0 0 sg13_hv_nmos w=1u l=4u
ina2 vsup dna2 0.25u
xna2 dna2 dna2 0 0 sg13_hv_nmos w=1u l=4u
* the resized pair (20u/5u) and mirror (2u/40u)
ipb1 dpb1 0 0.25u
xpb1 dpb1 dpb1 vsup vsup sg13_hv_pmos w=20u l=5u
ipb2 dpb2 0 0.25u
xpb2 dpb2 dpb2 vsup vsup sg13_hv_pmos w=20u l=5u
inb1 vsup dnb1 0.25u
xnb1 dnb1 dnb1 0 0 sg13_hv_nmos w=2u l=40u
inb2 vsup dnb2 0.25u
xnb2 dnb2 dnb2 0 0 sg13_hv_nmos w=2u l=40u
* the divider
vdv vdv 0 2.0
vdr vdr 0 0.6
xdu vdv 0 vdr vdv vdv vokd bkd ldo_uvlo
.control
set num_threads=1
op
let dvgs_p4x2_mv = 1000*(v(dpa2) - v(dpa1))
let dvgs_n1x4_mv = 1000*(v(dna1) - v(dna2))
let dvgs_p20x5_mv = 1000*(v(dpb2) - v(dpb1))
let dvgs_n2x40_mv = 1000*(v(dnb1) - v(dnb2))
let vgs_p4x2 = v(vsup) - v(dpa1)
let vgs_n1x4 = v(dna1)
let vgs_p20x5 = v(vsup) - v(dpb1)
let vgs_n2x40 = v(dnb1)
let gm_p4x2_us = 1e6*@n.xpa1.nsg13_hv_pmos[gm]
let gm_n1x4_us = 1e6*@n.xna1.nsg13_hv_nmos[gm]
let gm_p20x5_us = 1e6*@n.xpb1.nsg13_hv_pmos[gm]
let gm_n2x40_us = 1e6*@n.xnb1.nsg13_hv_nmos[gm]
echo "dvgs_p4x2_mv = $&dvgs_p4x2_mv"
echo "dvgs_n1x4_mv = $&dvgs_n1x4_mv"
echo "dvgs_p20x5_mv = $&dvgs_p20x5_mv"
echo "dvgs_n2x40_mv = $&dvgs_n2x40_mv"
echo "vgs_p4x2 = $&vgs_p4x2"
echo "vgs_n1x4 = $&vgs_n1x4"
echo "vgs_p20x5 = $&vgs_p20x5"
echo "vgs_n2x40 = $&vgs_n2x40"
echo "gm_p4x2_us = $&gm_p4x2_us"
echo "gm_n1x4_us = $&gm_n1x4_us"
echo "gm_p20x5_us = $&gm_p20x5_us"
echo "gm_n2x40_us = $&gm_n2x40_us"
let div_th_v = 0.6*v(vdv)/v(xdu.tap)
echo "div_th_v = $&div_th_v"
.endc
.end
