* Cascode base bias, tracking part of the rail
.subckt cascode_bias CASC VDDB VSS CGND

* divider: upper leg sets the tracking, lower leg is two diodes plus R
XRtop VDDB CASC VSS rppd w=1u l=31u
XRlow CASC DIODE VSS rppd w=1u l=54u
XQd1 DIODE DIODE MIDDLE VSS npn13G2 Nx=1
XQd2 MIDDLE MIDDLE VSS VSS npn13G2 Nx=1

* decoupling to its own ground return
* An hv NMOS gate sits under half of each cmim square. The cascode base is near 1.9 V, so the
* channel is inverted, and the 1.2 nF in all puts the pole near 27 kHz with the 5 kohm divider.
* More capacitance leaves VCE2 above 1.4 V 20 us after a 10 us ramp.
XCdec1 CASC CGND cap_cmim w=200u l=200u
XMdec1 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec2 CASC CGND cap_cmim w=200u l=200u
XMdec2 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec3 CASC CGND cap_cmim w=200u l=200u
XMdec3 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec4 CASC CGND cap_cmim w=200u l=200u
XMdec4 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec5 CASC CGND cap_cmim w=200u l=200u
XMdec5 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec6 CASC CGND cap_cmim w=200u l=200u
XMdec6 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec7 CASC CGND cap_cmim w=200u l=200u
XMdec7 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
XCdec8 CASC CGND cap_cmim w=200u l=200u
XMdec8 CGND CASC CGND VSS sg13_hv_nmos w=2000u l=10u ng=20 as=380p ad=380p ps=2014u pd=2014u
.ends cascode_bias
