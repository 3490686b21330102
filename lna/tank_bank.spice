* Switched tank capacitor bank with BAND decode and snubber
.subckt tank_bank TANK BAND VDD VSS

* floating BAND reads low: weak pull-down, 2.2 V draws 10 uA
XRpull BAND VSS VSS rhigh w=0.5u l=75u

* BAND inverter, drives the switch gate
XMinvp GATE BAND VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMinvn GATE BAND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fixed part of the tank
XCfix TANK VSS cap_cmim w=14.5u l=14.5u

* switched part: in the low band the switch grounds it
XCsw TANK SWITCH cap_cmim w=9.5u l=9.5u
XMsw SWITCH GATE VSS VSS sg13_hv_nmos w=60u l=0.45u ng=10 as=20.4p ad=20.4p ps=84u pd=84u

* off-state bias of the switch node to VDD
XRoff SWITCH VDD VSS rhigh w=0.5u l=75u

* snubber, 50 ohm and 0.2 pF
XRsnub TANK SNUB VSS rsil w=2u l=13u
XCsnub SNUB VSS cap_cmim w=11u l=11u
.ends tank_bank
