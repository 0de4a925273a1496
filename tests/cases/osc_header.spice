* tt
.temp 27
.param vdd=2.5
.param vlogic=1.2
