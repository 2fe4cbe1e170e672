* run at tt
.temp 27
.param vdd=3.3
resr c1 c2 0.01
