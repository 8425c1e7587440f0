* stand-in corner, already typical
.option seed=3
.temp 27
.param vdd=1.2
.param vddd=1.2
