* Cascode gain stage with OUT-to-IN shunt feedback
.subckt cascode IN EMIT TANK OUT BIAS CASC VSS

* Q1: 4 x Nx=5 at 1.25 mA each, Rb + rE near 7 ohm for the noise budget
XQ1a C1 BIAS EMIT VSS npn13G2 Nx=5
XQ1b C1 BIAS EMIT VSS npn13G2 Nx=5
XQ1c C1 BIAS EMIT VSS npn13G2 Nx=5
XQ1d C1 BIAS EMIT VSS npn13G2 Nx=5

* Q2: 2 x Nx=5, common base
XQ2a TANK BASE2 C1 VSS npn13G2 Nx=5
XQ2b TANK BASE2 C1 VSS npn13G2 Nx=5

* Q2 base stopper, damps the base return above 10 GHz
XRstop CASC BASE2 VSS rsil w=2u l=2.6u

* input DC block, 3 pF, large against Cpi + Cex
XCin IN BIAS cap_cmim w=44u l=44u

* Cex 0.4 pF: lowers the input Q for IIP3 and keeps Lb near 3 nH
XCex BIAS EMIT cap_cmim w=16u l=16u

* output series cap, sets the load seen by the tank with Lsh
XCs TANK OUT cap_cmim w=14u l=14u

* feedback OUT to IN, 3.0 kohm drawn (2.7 kohm at res bcs), sized by the K and mu sweep
XRfb OUT IN VSS rppd w=1u l=19.2u
.ends cascode
