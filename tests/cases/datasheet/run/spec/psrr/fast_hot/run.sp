* run at fast_hot
.temp 125
.param vdd=3.6
resr c1 c2 0.01
