* ldo_buffer: PMOS source follower from the amplifier's output to the pass gate
.subckt ldo_buffer vin vss in gate pb cal_h cal_hb holdb_h
xsrc gate pb vin vin sg13_hv_pmos w=40u l=4u ng=4        ; 20 uA pull-up from the pb reference (w=2u l=4u at 1 uA)
xsf gate in sfd gate sg13_hv_pmos w=4u l=0.45u          ; follower, body to source: gm ~0.4 mS puts the gate pole
*                       (~4 pF of pass gate) near 15 MHz. The width is a trade: narrower raises Vsg, which lets the
*                       pass turn further off at fast_hot with no load but keeps the gate too high for 45 mA at
*                       slow_cold (at w=1.5u VOUT was 8% low at 45 mA); w=4u gives 82 mA within 2% there, and the minimum
*                       load (ldo_bleed) takes the pass leakage at fast_hot
xsw sfd cal_hb sfh vss sg13_hv_nmos w=8u l=0.5u          ; drain switch: open while calibrating (cal_hb low)
xoff gate cal_hb vin vin sg13_hv_pmos w=4u l=0.5u        ; cal_hb low: pass gate to VIN, pass off
xsh sfh holdb_h vss vss sg13_hv_nmos w=8u l=0.5u        ; second drain switch: open while held (holdb_h low)
xhold gate holdb_h vin vin sg13_hv_pmos w=4u l=0.5u      ; held: pass gate to VIN, as xoff
.ends
