* ldo_aon: VDDAON good, seen from VIN; the pass held off after a fast VIN return until the bias is back
* With VDDAON absent the sense device has no gate drive at all, so nothing races; the dropout hold has no pull-up,
* so it has no say in any operating point.
.subckt ldo_aon vin vddaon vss vout bk aob_h holdb_h
* --- VDDAON sense: a pull-up from VIN whose gate is VDDAON, against an NMOS whose gate is VDDAON
xpu x vddaon vin vin sg13_hv_pmos w=0.3u l=20u          $ VDDAON absent: full Vsg = VIN, x follows VIN from ~0.7 V
xsn x vddaon vss vss sg13_hv_nmos w=2u l=1u             $ VDDAON up: sinks >20x the pull-up (Vsg only VIN - VDDAON)
xcx vin x cap_cmim w=8u l=8u                            $ ~0.1 pF: x follows a VIN ramp of 1 us, faster than xpu
* --- two inverters on VIN: y = not x, aob_h = x restored to a full VIN swing
xi1p y x vin vin sg13_hv_pmos w=0.5u l=4u               $ weak against xi1n: trips with x well under VIN/2
xi1n y x vss vss sg13_hv_nmos w=1u l=1u
xi2p aob_h y vin vin sg13_hv_pmos w=1u l=0.45u          $ drives four shifters' force gates and the wire (~40 fF)
xi2n aob_h y vss vss sg13_hv_nmos w=0.5u l=0.45u
* --- VOUT discharge while VDDAON is absent
xdis vout aob_h vss vss sg13_hv_nmos w=1u l=4u          $ ~20 kohm: takes the pass's off leakage (0.5 uA at 125 C, ff),
*                                                         which alone lifts VOUT to 0.15 V against the divider
* --- hold sense: a fast VIN return lifts h through xhc; the bias back (bk 1.05-1.5 V, VDDAON up) pulls it down,
*     and xhd lets it down slowly in any case; no pull-up at all, so h sits at 0 V in every operating point
xhc vin h cap_cmim w=8u l=8u                            $ ~0.1 pF: h rises with VIN faster than ~1 V/us
xhd h vddaon vss vss sg13_hv_nmos w=0.15u l=100u        $ 15-100 nA by corner: a VIN step leaves h high for ~5-20 us,
*                                                         while a 10 us VIN ramp (0.3 V/us, 30 nA) leaves h near 0
xhn1 h vddaon hm vss sg13_hv_nmos w=2u l=1u             $ series pair: both on (Vgs >= 1 V) end the hold at once
xhn2 hm bk vss vss sg13_hv_nmos w=2u l=1u
xj1p hy h vin vin sg13_hv_pmos w=0.5u l=4u              $ as xi1p, xi1n
xj1n hy h vss vss sg13_hv_nmos w=1u l=1u
xj2p hold_h hy vin vin sg13_hv_pmos w=1u l=0.45u        $ hold_h = h restored
xj2n hold_h hy vss vss sg13_hv_nmos w=0.5u l=0.45u
xj3p holdb_h hold_h vin vin sg13_hv_pmos w=2u l=0.45u   $ drives the buffer's two hold gates (~30 fF with the wire)
xj3n holdb_h hold_h vss vss sg13_hv_nmos w=1u l=0.45u
.ends ldo_aon
