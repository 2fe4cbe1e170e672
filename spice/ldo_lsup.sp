* ldo_lsup: 1.2 V logic (in, 0/VDDAON) to VIN levels; out = in, outb = not in (0/VIN).
* Cross-coupled hv PMOS pair with hv NMOS pull-downs driven by an lv inverter pair on VDDAON, then
* hv inverters to drive the loads. Zero static current.
* Power-up default (VDDAON absent, both pull-downs off, no force): node na is favoured high (wider PMOS, capacitor
* to vin) and nb low (capacitor to vss), so out comes up LOW and outb HIGH as VIN rises. The macro does not rest on
* it: while VDDAON is not good, ldo_aon forces each shifter to its safe state through fhi or flo.
.subckt ldo_lsup vin vddaon vss in out outb fhi flo
* lv inverters on VDDAON: ib = not in, id = in (each drives one hv NMOS gate, a few fF: minimum sizes suffice)
xi1p ib in vddaon vddaon sg13_lv_pmos w=1u l=0.13u      $ 2:1 to the NMOS for a mid-rail threshold
xi1n ib in vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p id ib vddaon vddaon sg13_lv_pmos w=1u l=0.13u      $ same as the first stage
xi2n id ib vss vss sg13_lv_nmos w=0.5u l=0.13u
* pull-downs: gate only 1.08 V at slow_cold (Vth ~0.75 V there): 3 um gives ~100 uA, >5x the PMOS it fights
xna na id vss vss sg13_hv_nmos w=3u l=0.45u             $ in=1 pulls na low (out high)
xnb nb ib vss vss sg13_hv_nmos w=3u l=0.45u             $ in=0 pulls nb low (outb high)
* cross-coupled loads: long (l=1u) so the pull-downs win at slow_cold; asymmetric for the power-up default
xpa na nb vin vin sg13_hv_pmos w=0.6u l=1u              $ 2x wider than xpb: na wins the race up as VIN rises
xpb nb na vin vin sg13_hv_pmos w=0.3u l=1u              $ weaker side: nb stays low at power-up
* power-up bias capacitors (~38 fF each): na follows vin, nb holds at vss on a fast VIN ramp
xca vin na cap_cmim w=5u l=5u                           $ couples na up with VIN on a 10 us ramp
xcb nb vss cap_cmim w=5u l=5u                           $ holds nb low against the coupling of xpb
* output inverters: 200 fF in < 100 ns at slow_cold needs only a few uA; sized for ~10 ns edges
xo1p out na vin vin sg13_hv_pmos w=2u l=0.45u           $ out = not na; ~60 uA at slow_cold
xo1n out na vss vss sg13_hv_nmos w=1u l=0.45u           $ hv NMOS at Vgs=VIN is ~2x stronger per um than the PMOS
xo2p outb nb vin vin sg13_hv_pmos w=2u l=0.45u          $ outb = not nb
xo2n outb nb vss vss sg13_hv_nmos w=1u l=0.45u
* forced state while VDDAON is not good (fhi or flo at VIN from ldo_aon): the pair then keeps it after the release
* until the logic, which is in reset while VDDAON is low, drives the pull-downs to the same state
xfh na fhi vss vss sg13_hv_nmos w=1u l=0.45u            $ fhi high: na low, out high; Vgs = VIN beats xpa tenfold
xfl nb flo vss vss sg13_hv_nmos w=1u l=0.45u            $ flo high: nb low, outb high, out low
.ends ldo_lsup
