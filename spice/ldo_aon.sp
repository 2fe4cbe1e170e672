* ldo_aon: VDDAON good, seen from VIN. aob_h is high (at VIN) while VDDAON is below its threshold (0.5-0.8 V by
* corner) and from the first volt of a VIN ramp; with VDDAON absent the sense device has no gate drive at all, so
* nothing races. No state: it follows VDDAON both ways. While aob_h is high, VOUT is held near 0.
.subckt ldo_aon vin vddaon vss vout aob_h
* --- sense: a pull-up from VIN whose gate is VDDAON, against an NMOS whose gate is VDDAON
xpu x vddaon vin vin sg13_hv_pmos w=0.3u l=20u          $ VDDAON absent: full Vsg = VIN, x follows VIN from ~0.7 V
xsn x vddaon vss vss sg13_hv_nmos w=2u l=1u             $ VDDAON up: sinks >20x the pull-up (Vsg only VIN - VDDAON)
* --- two inverters on VIN: y = not x, aob_h = x restored to a full VIN swing
xi1p y x vin vin sg13_hv_pmos w=0.5u l=4u               $ weak against xi1n: trips with x well under VIN/2
xi1n y x vss vss sg13_hv_nmos w=1u l=1u
xi2p aob_h y vin vin sg13_hv_pmos w=1u l=0.45u          $ drives the five shifters' force gates and the wire (~40 fF)
xi2n aob_h y vss vss sg13_hv_nmos w=0.5u l=0.45u
* --- VOUT discharge while VDDAON is absent
xdis vout aob_h vss vss sg13_hv_nmos w=1u l=4u          $ ~20 kohm: takes the pass's off leakage (0.5 uA at 125 C, ff),
*                                                         which alone lifts VOUT to 0.15 V against the divider
.ends ldo_aon
