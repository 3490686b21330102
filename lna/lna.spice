* LNA: core, the four coils and the ground-return estimates
.subckt lna RFIN RFOUT BAND VDD VSS emitter_return=0.05n
Xcore IN EMIT TANK RFOUT BAND VDD VSS CGND VTANK lna_core

* coils, Q = 10 at 3.6 GHz
XLb RFIN IN coil l=2.85n srf=15g
XLe EMIT EGND coil l=0.2n srf=60g               ; all the degeneration that stability needs
XLd VTANK TANK coil l=2.0n srf=20g              ; cold end on the core's tank decoupling
XLsh RFOUT VSS coil l=2.2n srf=12g              ; output match with Cs; srf kept at the 4 nH coil's

* ground returns that no capacitance extraction sees
* The emitter return is uncertain, 0 to 0.1 nH, and the stability bench sweeps it; the other
* benches take the middle.
Lq1_emitter EGND VSS {emitter_return}
Lq2_base CGND VSS 0.1n                          ; via stack and strap estimate
.ends lna
