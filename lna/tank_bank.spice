* Switched tank capacitor bank with BAND decode and snubber
.subckt tank_bank TANK BAND VDD VSS

* floating BAND reads low: weak pull-down, 2.2 V draws 10 uA
XRpull BAND VSS VSS rhigh w=0.5u l=75u

* BAND inverter, drives the switch gate
XMinvp GATE BAND VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMinvn GATE BAND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fixed part of the tank, 0.20 pF: with the devices, the wiring, the snubber and the output
* match's loading it centres BAND high at 3.72 GHz (extracted, tt), so that cap wcs and bcs
* lose equal gain in that band
XCfix TANK VSS cap_cmim w=11.4u l=11.4u

* switched part: in the low band the switch grounds it. 0.17 pF, less the off-switch's share
* in BAND high, moves the peak by 0.21 GHz, 3.72 to 3.51 GHz (extracted, tt)
XCsw TANK SWITCH cap_cmim w=10.5u l=10.5u
* 80 um: 23 ohm on at tt, so the branch Q is 11.6 at 3.5 GHz (10 or more)
XMsw SWITCH GATE VSS VSS sg13_hv_nmos w=80u l=0.45u ng=10 as=27.2p ad=27.2p ps=112u pd=112u

* off-state bias of the switch node to VDD
XRoff SWITCH VDD VSS rhigh w=0.5u l=75u

* snubber, 50 ohm and 0.2 pF
XRsnub TANK SNUB VSS rsil w=2u l=13u
XCsnub SNUB VSS cap_cmim w=11u l=11u
.ends tank_bank
