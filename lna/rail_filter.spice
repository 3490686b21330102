* Bias rail filter
.subckt rail_filter VDD VDDB VSS

* 62 ohm at 0.7 mA bias load: 45 mV drop, pole near 130 MHz with the shunt cap
Xseries VDD VDDB VSS rsil w=2u l=17u

* 20 pF shunt as hv NMOS gate, inverted by the rail, to keep MIM for the RF nodes
Xshunt1 VSS VDDB VSS VSS sg13_hv_nmos w=112u l=10u ng=8 as=21.3p ad=21.3p ps=126u pd=126u
Xshunt2 VSS VDDB VSS VSS sg13_hv_nmos w=112u l=10u ng=8 as=21.3p ad=21.3p ps=126u pd=126u
Xshunt3 VSS VDDB VSS VSS sg13_hv_nmos w=112u l=10u ng=8 as=21.3p ad=21.3p ps=126u pd=126u
Xshunt4 VSS VDDB VSS VSS sg13_hv_nmos w=112u l=10u ng=8 as=21.3p ad=21.3p ps=126u pd=126u
.ends rail_filter
