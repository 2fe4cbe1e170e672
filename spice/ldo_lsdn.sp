* ldo_lsdn: VIN-level in (0/VIN) to VDDAON-level out (out = in). No static current beyond leakage.
* First stage is an hv inverter supplied from VDDAON: its hv NMOS gate takes the full VIN swing, its hv PMOS
* (source at VDDAON) is cut off when in = VIN; its output never exceeds VDDAON, so the lv inverter after it
* never sees more than VDDAON. With VIN absent, in = 0: x = VDDAON and out = 0.
* vin is not used inside (a port for the top's wiring and for a later n-well/guard tie).
.subckt ldo_lsdn vin vddaon vss in out
xp1 x in vddaon vddaon sg13_hv_pmos w=2u l=0.45u       $ only Vsg = VDDAON (1.08 V at slow_cold) on it: wide
xn1 x in vss vss sg13_hv_nmos w=0.5u l=0.45u            $ Vgs = VIN: a narrow device is already strong
xp2 out x vddaon vddaon sg13_lv_pmos w=1u l=0.13u       $ restores a clean 0/VDDAON edge; drives a logic input
xn2 out x vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ldo_lsdn
