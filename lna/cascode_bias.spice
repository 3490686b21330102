* Cascode base bias, tracking part of the rail
.subckt cascode_bias_open CASC DIODE DB DB_LOOP VDDB VSS CGND

* divider, A = 0.72 VDDB + 0.28 V(DIODE), Thevenin 4.5 kohm
* One diode rather than two keeps CASC nearly flat in temperature. With two, CASC stood 0.3 V
* higher at -40 C, and a settled high CASC puts more than 1.6 V across Q1 when the base bias
* turns it on after the ramp: its collector floats until then, and the BIAS edge lifts it
* through Cmu.
XRTOP VDDB A VSS rppd w=1u l=24.04u                  ; 6.3 kohm
XRLOW A DIODE VSS rppd w=1u l=61.81u                 ; 16 kohm

* Q2 base-current compensation
* RB carries the diode's own base current, so V(DIODE) rises where beta is low, as the Q2 base
* current does (22 uA at ss, 100 C). It lifts A by about 0.17 V there, against the drop of
* that current across the 7.5 kohm that feeds CASC.
XRB DIODE DB VSS rhigh w=0.5u l=1500u                ; 4.9 Mohm
XQD DIODE DB_LOOP VSS VSS npn13G2 Nx=1

* two-pole filter, hv NMOS gate instead of MIM
* 220 pF at A, then 3 kohm and 200 pF at CASC: 0.037 at 1 MHz, 0.005 at 3 MHz. Two poles give
* that rejection with a ramp lag of about 2.5 us, short enough that VCE2 stays under 1.6 V at
* power-up.
XMCA CGND A CGND VSS sg13_hv_nmos w=5000u l=10u ng=50 as=950p ad=950p ps=5035u pd=5035u
XRF A CASC VSS rppd w=1u l=11.54u                    ; 3.0 kohm
* shorter fingers at CASC keep the channel resistance low at 3.6 GHz
XMCC CGND CASC CGND VSS sg13_hv_nmos w=11350u l=4u ng=227 as=2156.5p ad=2156.5p ps=11509u pd=11509u
.ends cascode_bias_open

* In use DB_LOOP is tied to DB. The block deck opens it for the loop gain of QD through RB,
* the one local loop of the block.
.subckt cascode_bias CASC DIODE VDDB VSS CGND
XOPEN CASC DIODE DB DB VDDB VSS CGND cascode_bias_open
.ends cascode_bias
