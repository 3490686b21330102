* Bias rail filter
.subckt rail_filter VDD VDDB VSS

* 62 ohm at 0.7 mA bias load: 45 mV drop, pole near 130 MHz with the shunt cap
Xseries VDD VDDB VSS rsil w=2u l=17u

* 20 pF shunt, four 60 um squares
Xshunt1 VDDB VSS cap_cmim w=60u l=60u
Xshunt2 VDDB VSS cap_cmim w=60u l=60u
Xshunt3 VDDB VSS cap_cmim w=60u l=60u
Xshunt4 VDDB VSS cap_cmim w=60u l=60u
.ends rail_filter
