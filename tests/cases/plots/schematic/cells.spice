* The cells of bench sparam
* lna_core, from its schematic
.subckt lna_core IN EMIT TANK OUT BAND VDD VSS CGND
.ends
