* LNA core: the five blocks and the supply decoupling
.subckt lna_core IN EMIT TANK OUT BAND VDD VSS CGND
Xcascode IN EMIT TANK OUT BIAS CASC C1 VSS cascode
Xbase_bias BIAS GATEP MIRROR VBEA DEGEN CASCODE_GATE VDDB VSS base_bias
Xcascode_bias CASC DIODE VDDB VSS CGND cascode_bias
Xtank_bank TANK BAND VDD VSS tank_bank
Xrail_filter VDD VDDB VSS rail_filter

* supply decoupling, 24 pF, keeps the 1 nH supply lead off the tank
Xdecouple1 VDD VSS cap_cmim w=63u l=63u
Xdecouple2 VDD VSS cap_cmim w=63u l=63u
Xdecouple3 VDD VSS cap_cmim w=63u l=63u
Xdecouple4 VDD VSS cap_cmim w=63u l=63u
.ends lna_core
