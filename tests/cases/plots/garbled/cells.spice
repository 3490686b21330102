* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core IN EMIT TANK OUT BAND VDD VSS CGND
.ends
