* ldo_uvlo: VIN good. rhigh divider of VIN (57 equal units, ~3.6 Mohm) against vref (0.6 V) in a two-stage
* comparator biased from pb. Tap 14 units above the foot: rising threshold 0.6 * 57/14 = 2.443 V. When VIN is good
* a PMOS shorts the top 2 units: falling threshold 0.6 * 55/14 = 2.357 V (~86 mV hysteresis).
* VIN is good only while vref is there too: a second comparator holds vref against vx (~0.42 V, a fraction of an
* HBT's Vbe plus a PTAT drop on rppd, flat over process and temperature) and gates the stage-2 pull-down.
* Polarity: o2 HIGH means "not good", so every undefined case lands on vok_h low: at low VIN the comparator has no
* headroom and stage 1 favours the (lower) tap side, holding o1 low; the stage-2 load is a resistor to VIN and its
* pull-down has two foot switches, one that only a real bias current turns on (bk) and one that only vref above vx
* turns on (vg), so with no bias, no vref, or on_h low (divider foot and bias copies cut) o2 sits at VIN.
* bk is also a port: ldo_aon holds the pass off while it is low (the bias delivers no current).
.subckt ldo_uvlo vin vss vref on_h pb vok_h bk
* on_h inverter (zero static current)
xonp onb on_h vin vin sg13_hv_pmos w=0.5u l=0.45u       $ drives the two on switches (small gates)
xonn onb on_h vss vss sg13_hv_nmos w=0.5u l=0.45u
* divider: 57 equal rhigh units (w=1u l=44u, ~63 kohm each), equal units so the ratio holds over process; its
* mismatch (0.17% of the ratio, 4.2 mV sigma at VIN) is larger than the comparator's
xr01 vin h1 vss rhigh w=1u l=44u                        $ top unit 1 (shorted by xph while vok is high)
xr02 h1 h2 vss rhigh w=1u l=44u                         $ top unit 2 (shorted)
xr03 h2 u3 vss rhigh w=1u l=44u                         $ upper string: 41 units from h2 to tap
xr04 u3 u4 vss rhigh w=1u l=44u
xr05 u4 u5 vss rhigh w=1u l=44u
xr06 u5 u6 vss rhigh w=1u l=44u
xr07 u6 u7 vss rhigh w=1u l=44u
xr08 u7 u8 vss rhigh w=1u l=44u
xr09 u8 u9 vss rhigh w=1u l=44u
xr10 u9 u10 vss rhigh w=1u l=44u
xr11 u10 u11 vss rhigh w=1u l=44u
xr12 u11 u12 vss rhigh w=1u l=44u
xr13 u12 u13 vss rhigh w=1u l=44u
xr14 u13 u14 vss rhigh w=1u l=44u
xr15 u14 u15 vss rhigh w=1u l=44u
xr16 u15 u16 vss rhigh w=1u l=44u
xr17 u16 u17 vss rhigh w=1u l=44u
xr18 u17 u18 vss rhigh w=1u l=44u
xr19 u18 u19 vss rhigh w=1u l=44u
xr20 u19 u20 vss rhigh w=1u l=44u
xr21 u20 u21 vss rhigh w=1u l=44u
xr22 u21 u22 vss rhigh w=1u l=44u
xr23 u22 u23 vss rhigh w=1u l=44u
xr24 u23 u24 vss rhigh w=1u l=44u
xr25 u24 u25 vss rhigh w=1u l=44u
xr26 u25 u26 vss rhigh w=1u l=44u
xr27 u26 u27 vss rhigh w=1u l=44u
xr28 u27 u28 vss rhigh w=1u l=44u
xr29 u28 u29 vss rhigh w=1u l=44u
xr30 u29 u30 vss rhigh w=1u l=44u
xr31 u30 u31 vss rhigh w=1u l=44u
xr32 u31 u32 vss rhigh w=1u l=44u
xr33 u32 u33 vss rhigh w=1u l=44u
xr34 u33 u34 vss rhigh w=1u l=44u
xr35 u34 u35 vss rhigh w=1u l=44u
xr36 u35 u36 vss rhigh w=1u l=44u
xr37 u36 u37 vss rhigh w=1u l=44u
xr38 u37 u38 vss rhigh w=1u l=44u
xr39 u38 u39 vss rhigh w=1u l=44u
xr40 u39 u40 vss rhigh w=1u l=44u
xr41 u40 u41 vss rhigh w=1u l=44u
xr42 u41 u42 vss rhigh w=1u l=44u
xr43 u42 tap vss rhigh w=1u l=44u                       $ last upper unit
xr44 tap d1 vss rhigh w=1u l=44u                        $ lower string: 14 units from tap to the foot switch
xr45 d1 d2 vss rhigh w=1u l=44u
xr46 d2 d3 vss rhigh w=1u l=44u
xr47 d3 d4 vss rhigh w=1u l=44u
xr48 d4 d5 vss rhigh w=1u l=44u
xr49 d5 d6 vss rhigh w=1u l=44u
xr50 d6 d7 vss rhigh w=1u l=44u
xr51 d7 d8 vss rhigh w=1u l=44u
xr52 d8 d9 vss rhigh w=1u l=44u
xr53 d9 d10 vss rhigh w=1u l=44u
xr54 d10 d11 vss rhigh w=1u l=44u
xr55 d11 d12 vss rhigh w=1u l=44u
xr56 d12 d13 vss rhigh w=1u l=44u
xr57 d13 foot vss rhigh w=1u l=44u                      $ last lower unit
xnf foot on_h vss vss sg13_hv_nmos w=1u l=0.45u         $ foot switch: ~1 kohm against 3.6 Mohm (0.03% error)
xph h2 o2 vin vin sg13_hv_pmos w=2u l=0.45u             $ hysteresis: shorts 2 units (~125 kohm) while o2 is low (good);
*                                                         wide, so that its ~3 kohm moves the hysteresis by ~2%
* comparator stage 1: PMOS pair (0.6 V common mode), NMOS mirror load, 0.5 uA tail (w=1u l=4u = 0.5 x pb's unit).
* Offset sigma at the tap (docs/uvlo.md): pair 0.75 mV, mirror 1.12 mV x gm_n/gm_p (0.31) = 0.35 mV; 0.83 mV in
* all, x 57/14: 3.4 mV at VIN
xs1 v1 onb vin vin sg13_hv_pmos w=1u l=0.45u            $ on switch of both tails (drop ~mV at 0.75 uA)
xt tl pb v1 vin sg13_hv_pmos w=1u l=4u                  $ tail 0.5 uA copied from pb (2 um per uA at l=4u)
xpb dg tap tl tl sg13_hv_pmos w=20u l=5u                $ pair, tap side into the mirror diode: 100 um2 a device for a
xpa o1 vref tl tl sg13_hv_pmos w=20u l=5u               $ 0.64 mV sigma; body to source (same Vsg, no body effect)
xna dg dg vss vss sg13_hv_nmos w=2u l=40u               $ mirror diode: long, strong inversion (gm/I ~5 against the
xnb o1 dg vss vss sg13_hv_nmos w=2u l=40u               $ pair's ~17), so its Vt spread reaches the input /3; o1 rises
*                                                         when tap > vref (VIN good); dg 0.8-1.0 V keeps the pair saturated
* stage 2: NMOS common source against a rhigh load from VIN (~4.8 Mohm: ~0.5 uA at the trip, VIN 2.4 V). A
* resistor, not a pb copy, so that o2 is pulled high (not good) whatever the bias does; stage 1's gain makes the
* load's spread a sub-mV offset at the tap
xru1 vin ru1 vss rhigh w=0.5u l=400u                    $ 4 x ~1.2 Mohm
xru2 ru1 ru2 vss rhigh w=0.5u l=400u
xru3 ru2 ru3 vss rhigh w=0.5u l=400u
xru4 ru3 o2 vss rhigh w=0.5u l=400u
xn2 o2 o1 o2s vss sg13_hv_nmos w=1u l=5u                $ common source: o2 low = VIN good; a small gate on o1: ~2.5 us
*                                                         of delay at 2.7 V/ms, against ~6 us with 2u/20u
xnv o2s vg o2t vss sg13_hv_nmos w=2u l=1u               $ vref foot: near-zero drop when vg is up, off when vg ~0
xns o2t bk vss vss sg13_hv_nmos w=2u l=1u               $ bias foot: near-zero drop when bk ~1 V, off when bk ~0
* bias check and vx: a 0.25 uA copy of pb through 3.3 Mohm (rhigh) onto vx gives bk ~1.25 V (1.05-1.5 V over the
* corners); bk gates the bias foot, so o2 can only fall (vok_h rise) while the bias really delivers current;
* leakage-level currents from an absent bias, or on_h low (switch xs2 open), leave bk at 0 V.
* vx = Vbe * R2/(R1 + R2) + I * R1||R2: the HBT's Vbe (CTAT, tight spread) divided by rppd, plus the PTAT copy of pb
* on rppd (I * R is n UT ln4 times a ratio of rppd to the bias's rppd): 0.42-0.43 V at the three corners, with the
* Vbe branch fed from VIN through rhigh. Its spread over mismatch (~8 mV sigma) is mostly pb's own.
xs2 v2 onb vin vin sg13_hv_pmos w=1u l=0.45u            $ on switch of the bias check and the Vbe branch
xpk bk pb v2 vin sg13_hv_pmos w=2u l=16u                $ 0.25 uA copy of the reference (pb's density / 4; long: a
*                                                         1.2% current spread, 2 mV on vx)
xrk1 bk k1 vss rhigh w=0.5u l=280u                      $ 4 x ~0.83 Mohm: bk = vx + ~0.8 V
xrk2 k1 k2 vss rhigh w=0.5u l=280u
xrk3 k2 k3 vss rhigh w=0.5u l=280u
xrk4 k3 vx vss rhigh w=0.5u l=280u
xr2 vx vss vss rppd w=0.5u l=2200u                      $ R2 ~1.1 Mohm
xr1 ve vx vss rppd w=0.5u l=2800u                       $ R1 ~1.4 Mohm: R2/(R1 + R2) = 0.44 of Vbe
xpq v2 ve vss rhigh w=0.5u l=1200u                      $ ~3.5 Mohm from the switched VIN: 0.4-0.8 uA into the HBT and R1
*                                                         (Vbe moves ~6 mV over VIN and the rhigh corners: ~3 mV on vx).
*                                                         Not a pb copy: with one, the macro's DC operating points failed
*                                                         at ff, -40 C in the trim bench's DC decks
xq ve ve vss vss npn13G2 Nx=1 selft=0                   $ diode-connected HBT: Vbe 0.5-0.72 V
* vref comparator: PMOS pair vref against vx, 0.25 uA tail; vg rises to ~0.9-1.3 V when vref > vx, sits at 0 when
* vref < vx (vref absent), and with no tail current the mirror holds it low
xtv tv pb v1 vin sg13_hv_pmos w=0.5u l=4u               $ tail 0.25 uA copied from pb
xva qd vref tv tv sg13_hv_pmos w=8u l=4u                $ pair, vref side into the mirror diode: ~2 mV of offset with
xvb vg vx tv tv sg13_hv_pmos w=8u l=4u                  $ the mirror, against the 0.15 V between vx and vref's 0.6 V
xqd qd qd vss vss sg13_hv_nmos w=2u l=8u                $ mirror diode
xqo vg qd vss vss sg13_hv_nmos w=2u l=8u                $ mirror out: vg rises when vref > vx
* output: three inverters (vok_h = not o2); each also resolves correctly in weak inversion at low VIN
xi1p o2b o2 vin vin sg13_hv_pmos w=0.5u l=2u            $ long: limits shoot-through while o2 slews
xi1n o2b o2 vss vss sg13_hv_nmos w=0.5u l=2u
xi2p o2c o2b vin vin sg13_hv_pmos w=0.5u l=0.45u        $ minimum: drives one small gate
xi2n o2c o2b vss vss sg13_hv_nmos w=0.5u l=0.45u
xi3p vok_h o2c vin vin sg13_hv_pmos w=1u l=0.45u        $ drives ldo_lsdn (a few fF)
xi3n vok_h o2c vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends ldo_uvlo
