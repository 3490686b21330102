* run at tt, 2.2 V, 27 C
.temp 27
.param vdd=2.2
.include cells.spice
.end
