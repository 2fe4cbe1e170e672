* tt
.option seed=2
.temp 27
.param vdd=3.3
