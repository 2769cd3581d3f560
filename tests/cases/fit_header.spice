* no models: a corner header reduced to its parameters
.temp 27
.param vdd=1.8
