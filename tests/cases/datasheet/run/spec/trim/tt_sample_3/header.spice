* tt
.option seed=3
.temp 27
.param vdd=3.3
