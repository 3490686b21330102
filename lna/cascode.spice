* Cascode gain stage with OUT-to-IN shunt feedback
.subckt cascode IN EMIT TANK OUT BIAS CASC C1 VSS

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

* Cex 0.5 pF: lowers the input Q for IIP3 and holds the match as gm moves over corners
XCex BIAS EMIT cap_cmim w=18u l=18u

* output series cap, 0.36 pF: with Lsh = 2.2 nH an L match from the loaded tank (about
* 400 ohm once Cs no longer loads it with 0.5 pF) to 50 ohm at 3.6 GHz; S22 -12.8 and -12.5 dB
* in the two bands (extracted, tt)
XCs TANK OUT cap_cmim w=15.5u l=15.5u

* feedback OUT to IN, 25 squares, about 6.5 kohm (5.9 kohm at res bcs)
* K stays above 1.6 at every corner with no emitter return at all
XRfb OUT IN VSS rppd w=1u l=25u
.ends cascode
