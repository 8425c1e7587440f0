* stand-in corner, hot and low supply
.option seed=3
.temp 125
.param vdd=1.08
.param vddd=1.08
