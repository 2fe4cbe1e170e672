* ldo_bleed: minimum load on VOUT, a copy of the bias current
* At fast_hot with no load the pass gate can only reach VIN - 0.14 V (the OTA's out ceiling plus the follower's
* Vsg), where the pass leaks several uA, more than the divider's 3.75 uA. This sink takes ~10 uA at tt and, as a
* copy of the PTAT-like core current, ~15 uA at fast_hot where the leakage is largest, so the loop keeps control.
.subckt ldo_bleed vin vout vss pb
xp1 nd pb vin vin sg13_hv_pmos w=2u l=4u                  ; 1 uA copy of the pb reference (w=2u l=4u)
xn1 nd nd vss vss sg13_hv_nmos w=1u l=4u                  ; NMOS diode for that 1 uA
xn2 vout nd vss vss sg13_hv_nmos w=10u l=4u ng=2          ; 10 x: the ~10 uA sink on VOUT (long L: flat with VOUT)
.ends
