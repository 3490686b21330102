* The same core with the input devices on another base net
.subckt stage IN EMIT TANK OUT BIAS CASC C1 VSS
XQ1a C1 BIASX EMIT VSS npn13G2 Nx=5
XQ1b C1 BIASX EMIT VSS npn13G2 Nx=5
XQ2 TANK BASE2 C1 VSS npn13G2 Nx=5
XRstop CASC BASE2 VSS rsil w=2u l=2.6u
XCin IN BIAS cap_cmim w=44u l=44u
XCex BIAS EMIT cap_cmim w=18u l=18u
XCs TANK OUT cap_cmim w=18u
+ l=18u
XRfb OUT IN VSS rppd w=1u l=25u ; feedback
.ends stage
.subckt bank TANK BAND VDD VSS
XMinvn GATE BAND VSS VSS sg13_hv_nmos w=2u l=0.45u
XCfix TANK VSS cap_cmim w=14.5u l=14.5u
XCsw TANK SWITCH cap_cmim w=9.5u l=9.5u
XMsw SWITCH GATE VSS VSS sg13_hv_nmos w=60u l=0.45u ng=10
XRoff SWITCH VDD VSS rhigh w=0.5u l=75u
.ends bank
.subckt lna_core IN EMIT TANK OUT BAND VDD VSS CGND VTANK
Xstage IN EMIT TANK OUT BIAS CASC C1 VSS stage
Xbank TANK BAND VTANK VSS bank
XRfeed FILT BIAS VSS rppd w=1u l=15u
XRtank_feed VDD VTANK VSS rsil w=12u l=16u
XCdecouple1 VTANK VSS cap_cmim w=63u l=63u
XCdecouple2 VSS VTANK cap_cmim w=63u l=63u
XRrail VDD VDDB VSS rsil w=2u l=17u
XMshunt VSS VDDB VSS VSS sg13_hv_nmos w=112u l=10u ng=8
Cw1 TANK VSS 20f
Cw2 TANK C1 3f
Cw3 XBANK_SWITCH VSS 5f
.ends lna_core
