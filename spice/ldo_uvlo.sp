* ldo_uvlo: VIN good. rhigh divider of VIN (81 equal units, ~3.6 Mohm) against vref (0.6 V) in a two-stage
* comparator biased from pb. Tap 20 units above the foot: rising threshold 0.6 * 81/20 = 2.43 V. When VIN is good
* a PMOS shorts the top 3 units: falling threshold 0.6 * 78/20 = 2.34 V (~90 mV hysteresis).
* Polarity: o2 HIGH means "not good", so every undefined case lands on vok_h low: at low VIN the comparator has no
* headroom and stage 1 favours the (lower) tap side, holding o1 low; the stage-2 load is a resistor to VIN and its
* pull-down has a foot switch that only a real bias current (1 uA into 1.36 Mohm) turns on, so with no bias or
* with on_h low (divider foot and bias copy cut) o2 sits at VIN and no current flows.
.subckt ldo_uvlo vin vss vref on_h pb vok_h
* on_h inverter (zero static current)
xonp onb on_h vin vin sg13_hv_pmos w=0.5u l=0.45u       $ drives the two on switches (small gates)
xonn onb on_h vss vss sg13_hv_nmos w=0.5u l=0.45u
* divider: 81 equal rhigh units (w=1u l=30u, ~44 kohm each), equal units so the ratio holds over process
xr01 vin h1 vss rhigh w=1u l=30u                        $ top unit 1 (shorted by xph when vok is high)
xr02 h1 h2 vss rhigh w=1u l=30u                         $ top unit 2 (shorted)
xr03 h2 h3 vss rhigh w=1u l=30u                         $ top unit 3 (shorted)
xr04 h3 u4 vss rhigh w=1u l=30u                         $ upper string: 58 units from h3 to tap
xr05 u4 u5 vss rhigh w=1u l=30u
xr06 u5 u6 vss rhigh w=1u l=30u
xr07 u6 u7 vss rhigh w=1u l=30u
xr08 u7 u8 vss rhigh w=1u l=30u
xr09 u8 u9 vss rhigh w=1u l=30u
xr10 u9 u10 vss rhigh w=1u l=30u
xr11 u10 u11 vss rhigh w=1u l=30u
xr12 u11 u12 vss rhigh w=1u l=30u
xr13 u12 u13 vss rhigh w=1u l=30u
xr14 u13 u14 vss rhigh w=1u l=30u
xr15 u14 u15 vss rhigh w=1u l=30u
xr16 u15 u16 vss rhigh w=1u l=30u
xr17 u16 u17 vss rhigh w=1u l=30u
xr18 u17 u18 vss rhigh w=1u l=30u
xr19 u18 u19 vss rhigh w=1u l=30u
xr20 u19 u20 vss rhigh w=1u l=30u
xr21 u20 u21 vss rhigh w=1u l=30u
xr22 u21 u22 vss rhigh w=1u l=30u
xr23 u22 u23 vss rhigh w=1u l=30u
xr24 u23 u24 vss rhigh w=1u l=30u
xr25 u24 u25 vss rhigh w=1u l=30u
xr26 u25 u26 vss rhigh w=1u l=30u
xr27 u26 u27 vss rhigh w=1u l=30u
xr28 u27 u28 vss rhigh w=1u l=30u
xr29 u28 u29 vss rhigh w=1u l=30u
xr30 u29 u30 vss rhigh w=1u l=30u
xr31 u30 u31 vss rhigh w=1u l=30u
xr32 u31 u32 vss rhigh w=1u l=30u
xr33 u32 u33 vss rhigh w=1u l=30u
xr34 u33 u34 vss rhigh w=1u l=30u
xr35 u34 u35 vss rhigh w=1u l=30u
xr36 u35 u36 vss rhigh w=1u l=30u
xr37 u36 u37 vss rhigh w=1u l=30u
xr38 u37 u38 vss rhigh w=1u l=30u
xr39 u38 u39 vss rhigh w=1u l=30u
xr40 u39 u40 vss rhigh w=1u l=30u
xr41 u40 u41 vss rhigh w=1u l=30u
xr42 u41 u42 vss rhigh w=1u l=30u
xr43 u42 u43 vss rhigh w=1u l=30u
xr44 u43 u44 vss rhigh w=1u l=30u
xr45 u44 u45 vss rhigh w=1u l=30u
xr46 u45 u46 vss rhigh w=1u l=30u
xr47 u46 u47 vss rhigh w=1u l=30u
xr48 u47 u48 vss rhigh w=1u l=30u
xr49 u48 u49 vss rhigh w=1u l=30u
xr50 u49 u50 vss rhigh w=1u l=30u
xr51 u50 u51 vss rhigh w=1u l=30u
xr52 u51 u52 vss rhigh w=1u l=30u
xr53 u52 u53 vss rhigh w=1u l=30u
xr54 u53 u54 vss rhigh w=1u l=30u
xr55 u54 u55 vss rhigh w=1u l=30u
xr56 u55 u56 vss rhigh w=1u l=30u
xr57 u56 u57 vss rhigh w=1u l=30u
xr58 u57 u58 vss rhigh w=1u l=30u
xr59 u58 u59 vss rhigh w=1u l=30u
xr60 u59 u60 vss rhigh w=1u l=30u
xr61 u60 tap vss rhigh w=1u l=30u                       $ last upper unit
xr62 tap d1 vss rhigh w=1u l=30u                        $ lower string: 20 units from tap to the foot switch
xr63 d1 d2 vss rhigh w=1u l=30u
xr64 d2 d3 vss rhigh w=1u l=30u
xr65 d3 d4 vss rhigh w=1u l=30u
xr66 d4 d5 vss rhigh w=1u l=30u
xr67 d5 d6 vss rhigh w=1u l=30u
xr68 d6 d7 vss rhigh w=1u l=30u
xr69 d7 d8 vss rhigh w=1u l=30u
xr70 d8 d9 vss rhigh w=1u l=30u
xr71 d9 d10 vss rhigh w=1u l=30u
xr72 d10 d11 vss rhigh w=1u l=30u
xr73 d11 d12 vss rhigh w=1u l=30u
xr74 d12 d13 vss rhigh w=1u l=30u
xr75 d13 d14 vss rhigh w=1u l=30u
xr76 d14 d15 vss rhigh w=1u l=30u
xr77 d15 d16 vss rhigh w=1u l=30u
xr78 d16 d17 vss rhigh w=1u l=30u
xr79 d17 d18 vss rhigh w=1u l=30u
xr80 d18 d19 vss rhigh w=1u l=30u
xr81 d19 foot vss rhigh w=1u l=30u                      $ last lower unit
xnf foot on_h vss vss sg13_hv_nmos w=1u l=0.45u         $ foot switch: ~1 kohm against 3.6 Mohm (0.03% error)
xph h3 o2 vin vin sg13_hv_pmos w=0.5u l=0.45u           $ hysteresis: shorts 3 units (~130 kohm) while o2 is low (good)
* comparator stage 1: PMOS pair (0.6 V common mode), NMOS mirror load, 0.5 uA tail (w=1u l=4u = 0.5 x pb's unit)
xs1 v1 onb vin vin sg13_hv_pmos w=1u l=0.45u            $ on switch of the tail (drop ~mV at 0.5 uA)
xt tl pb v1 vin sg13_hv_pmos w=1u l=4u                  $ tail 0.5 uA copied from pb (2 um per uA at l=4u)
xpb dg tap tl tl sg13_hv_pmos w=4u l=2u                 $ pair, tap side into the mirror diode; large area for a few
xpa o1 vref tl tl sg13_hv_pmos w=4u l=2u                $ mV of offset; body to source (same Vsg, no body effect)
xna dg dg vss vss sg13_hv_nmos w=1u l=4u                $ mirror diode, long for matching and a low Vgs spread
xnb o1 dg vss vss sg13_hv_nmos w=1u l=4u                $ mirror out: o1 rises when tap > vref (VIN good)
* stage 2: NMOS common source against a rhigh load from VIN (~4.8 Mohm: ~0.5 uA at the trip, VIN 2.4 V). A
* resistor, not a pb copy, so that o2 is pulled high (not good) whatever the bias does; stage 1's gain (~100)
* makes the load's spread a sub-mV offset at the tap
xru1 vin ru1 vss rhigh w=0.5u l=400u                    $ 4 x ~1.2 Mohm
xru2 ru1 ru2 vss rhigh w=0.5u l=400u
xru3 ru2 ru3 vss rhigh w=0.5u l=400u
xru4 ru3 o2 vss rhigh w=0.5u l=400u
xn2 o2 o1 o2s vss sg13_hv_nmos w=2u l=4u                $ common source: o2 low = VIN good; 0.5 uA at the mirror's density
* bias check: a 1 uA copy of pb into 1.36 Mohm (rhigh) gives bk ~1.4 V (>= 1.0 V at 0.6 uA and wcs); bk gates
* the foot of the stage-2 pull-down, so o2 can only fall (vok_h rise) while the bias really delivers current;
* leakage-level currents from an absent bias, or on_h low (switch xs2 open), leave bk at 0 V
xs2 v2 onb vin vin sg13_hv_pmos w=1u l=0.45u            $ on switch of the bias check
xpk bk pb v2 vin sg13_hv_pmos w=2u l=4u                 $ 1 uA copy of the reference (one 2u/4u unit)
xrk1 bk k1 vss rhigh w=1u l=240u                        $ 4 x ~340 kohm
xrk2 k1 k2 vss rhigh w=1u l=240u
xrk3 k2 k3 vss rhigh w=1u l=240u
xrk4 k3 vss vss rhigh w=1u l=240u
xns o2s bk vss vss sg13_hv_nmos w=2u l=1u               $ series foot: near-zero drop when bk ~1 V, off when bk ~0
* output: three inverters (vok_h = not o2); each also resolves correctly in weak inversion at low VIN
xi1p o2b o2 vin vin sg13_hv_pmos w=0.5u l=2u            $ long: limits shoot-through while o2 slews
xi1n o2b o2 vss vss sg13_hv_nmos w=0.5u l=2u
xi2p o2c o2b vin vin sg13_hv_pmos w=0.5u l=0.45u        $ minimum: drives one small gate
xi2n o2c o2b vss vss sg13_hv_nmos w=0.5u l=0.45u
xi3p vok_h o2c vin vin sg13_hv_pmos w=1u l=0.45u        $ drives ldo_lsdn (a few fF)
xi3n vok_h o2c vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends ldo_uvlo
