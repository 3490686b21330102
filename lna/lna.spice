* LNA: core, the four coils and the ground-return estimates
.subckt lna RFIN RFOUT BAND VDD VSS
Xcore IN EMIT TANK RFOUT BAND VDD VSS CGND lna_core

* coils, Q = 10 at 3.6 GHz
XLb RFIN IN coil l=3.0n srf=15g
XLe EMIT EGND coil l=0.15n srf=60g
XLd VDD TANK coil l=2.0n srf=20g
XLsh RFOUT VSS coil l=5.0n srf=12g

* ground returns that no capacitance extraction sees: 0.1 nH each, a bond-free via stack and strap
Lq1_emitter EGND VSS 0.1n
Lq2_base CGND VSS 0.1n
.ends lna
