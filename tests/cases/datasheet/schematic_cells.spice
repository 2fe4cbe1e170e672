.subckt ldo_core vin vss
xbias vin vss ldo_bias
.ends
