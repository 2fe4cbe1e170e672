* ldo_divider: VOUT to fb, ratio 1/2 from interleaved equal rppd units
* 8 equal units of 40 kohm (w=1u l=150u): 320 kohm total (3.75 uA at 1.2 V); 4 above fb, 4 below, interleaved in the
* layout (ABBA ABBA) so gradients cancel; w=1u keeps the ratio's mismatch near 0.1%.
.subckt ldo_divider vout fb vss
xa1 vout a1 vss rppd w=1u l=150u
xa2 a1 a2 vss rppd w=1u l=150u
xa3 a2 a3 vss rppd w=1u l=150u
xa4 a3 fb vss rppd w=1u l=150u
xb1 fb b1 vss rppd w=1u l=150u
xb2 b1 b2 vss rppd w=1u l=150u
xb3 b2 b3 vss rppd w=1u l=150u
xb4 b3 vss vss rppd w=1u l=150u
.ends
