* run at tt, 2.2 V, 27 C
.param vdd=2.2
.include cells.spice
.end
