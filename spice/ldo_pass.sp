* ldo_pass: the PMOS pass device, n-well at VIN
* W = 4.8 mm, L = 0.45 um (short for gm and area): >= 45 mA at slow_cold (VIN 2.5 V, VOUT 1.2 V) with the
* gate no lower than the buffer's lowest level (out ~0.2 V + Vsg(follower) ~1 V): 82 mA within 2% (imax bench). Its
* leakage at fast_hot with no load goes to the minimum load (ldo_bleed). 20 instances of 240 um (ng=24, 10 um fingers).
.subckt ldo_pass vin gate vout
xp1 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp2 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp3 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp4 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp5 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp6 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp7 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp8 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp9 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp10 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp11 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp12 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp13 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp14 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp15 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp16 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp17 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp18 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp19 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
xp20 vout gate vin vin sg13_hv_pmos w=240u l=0.45u ng=24
.ends
