* LNA core: the five blocks, supply decoupling and estimated wire loads
.subckt lna_core IN EMIT TANK OUT BAND VDD VSS CGND
Xcascode IN EMIT TANK OUT BIAS CASC VSS cascode
Xbase_bias BIAS VDDB VSS base_bias
Xcascode_bias CASC VDDB VSS CGND cascode_bias
Xtank_bank TANK BAND VDD VSS tank_bank
Xrail_filter VDD VDDB VSS rail_filter

* supply decoupling, 24 pF, keeps the 1 nH supply lead off the tank
Xdecouple1 VDD VSS cap_cmim w=63u l=63u
Xdecouple2 VDD VSS cap_cmim w=63u l=63u
Xdecouple3 VDD VSS cap_cmim w=63u l=63u
Xdecouple4 VDD VSS cap_cmim w=63u l=63u

* wire loads, estimated until the core is drawn
Xwire_in IN VSS cparasitic c=20f
Xwire_bias BIAS VSS cparasitic c=10f
Xwire_emit EMIT VSS cparasitic c=10f
Xwire_tank TANK VSS cparasitic c=25f
Xwire_out OUT VSS cparasitic c=20f
Xwire_casc CASC VSS cparasitic c=10f
.ends lna_core
