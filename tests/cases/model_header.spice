* stand-in corner for the model bench tests, 290 k so that a matched resistor gives nf 3.01 db
.temp 16.85
.param vdd=1.8
