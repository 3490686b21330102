* Lumped coil, Q = 10 at 3.6 GHz, self-resonant at srf
.subckt coil A B l=1n srf=20g
L1 A mid {l}
R1 mid B {2*3.14159265*3.6e9*l/10}
C1 A B {1/((2*3.14159265*srf)**2*l)}
.ends coil
