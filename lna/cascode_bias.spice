* Cascode base bias, tracking part of the rail
.subckt cascode_bias CASC VDDB VSS CGND

* divider: upper leg sets the tracking, lower leg is two diodes plus R
XRtop VDDB CASC VSS rppd w=1u l=31u
XRlow CASC DIODE VSS rppd w=1u l=54u
XQd1 DIODE DIODE MIDDLE VSS npn13G2 Nx=1
XQd2 MIDDLE MIDDLE VSS VSS npn13G2 Nx=1

* decoupling to its own ground return, pole near 60 kHz with the 5 kohm divider
XCdec1 CASC CGND cap_cmim w=200u l=200u
XCdec2 CASC CGND cap_cmim w=200u l=200u
XCdec3 CASC CGND cap_cmim w=200u l=200u
XCdec4 CASC CGND cap_cmim w=200u l=200u
XCdec5 CASC CGND cap_cmim w=200u l=200u
XCdec6 CASC CGND cap_cmim w=200u l=200u
XCdec7 CASC CGND cap_cmim w=200u l=200u
XCdec8 CASC CGND cap_cmim w=200u l=200u
.ends cascode_bias
