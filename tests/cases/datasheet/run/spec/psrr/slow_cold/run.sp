* run at slow_cold
.temp -40
.param vdd=2.5
resr c1 c2 0.01
