* Base bias of the input device

* delta-VBE reference, PTAT current so that gm of the input device stays constant
.subckt base_bias_reference GATEP GATEP_LOOP VBEA DEGEN VDDB VSS

* PMOS mirror, 1:1
XMPA VBEA GATEP_LOOP VDDB VDDB sg13_hv_pmos w=160u l=10u ng=8 as=30.4p ad=30.4p ps=163u pd=163u ; L=10u for output resistance
XMPB GATEP GATEP VDDB VDDB sg13_hv_pmos w=160u l=10u ng=8 as=30.4p ad=30.4p ps=163u pd=163u

* core, one unit against eight
XQA VBEA VBEA VSS VSS npn13G2 Nx=1
* XQB as eight Nx=1 units around XQA, for a common centroid
XQB1 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB2 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB3 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB4 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB5 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB6 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB7 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XQB8 GATEP VBEA DEGEN VSS npn13G2 Nx=1
XRPTAT DEGEN VSS VSS rppd w=2u l=12u b=0             ; VT ln(8)/35 uA, about 1.6 kohm

* start-up
* MS2 is a weak pull-up of about 1 uA. While the core is off MS1 pulls GATEP low, and once
* VBEA rises MS3 holds MS1 off.
XMS2 KICK VSS VDDB VDDB sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 KICK VBEA VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 GATEP KICK VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, a hard kick stalls the cold power-up
.ends base_bias_reference

* Qr mirror reference with base-current cancellation
.subckt base_bias_mirror MIRROR QBASE_DRIVE QBASE BIAS VSS

* two units at 0.26 mA, 1:10 against the four Nx=5 input units
XQR1 MIRROR QBASE VSS VSS npn13G2 Nx=1
XQR2 MIRROR QBASE VSS VSS npn13G2 Nx=1

* 10 R_f in the Qr base, R_f split around the filter to the input base
* 10 R_f is twenty pieces of R_f/2 in series, as drawn between the R_f/2 pieces, so that both
* carry the same share of head resistance.
XRNF1 MIRROR FEED1 VSS rppd w=1u l=15u b=0
XRNF2 FEED1 FEED2 VSS rppd w=1u l=15u b=0
XRNF3 FEED2 FEED3 VSS rppd w=1u l=15u b=0
XRNF4 FEED3 FEED4 VSS rppd w=1u l=15u b=0
XRNF5 FEED4 FEED5 VSS rppd w=1u l=15u b=0
XRNF6 FEED5 FEED6 VSS rppd w=1u l=15u b=0
XRNF7 FEED6 FEED7 VSS rppd w=1u l=15u b=0
XRNF8 FEED7 FEED8 VSS rppd w=1u l=15u b=0
XRNF9 FEED8 FEED9 VSS rppd w=1u l=15u b=0
XRNF10 FEED9 FEED10 VSS rppd w=1u l=15u b=0
XRNF11 FEED10 FEED11 VSS rppd w=1u l=15u b=0
XRNF12 FEED11 FEED12 VSS rppd w=1u l=15u b=0
XRNF13 FEED12 FEED13 VSS rppd w=1u l=15u b=0
XRNF14 FEED13 FEED14 VSS rppd w=1u l=15u b=0
XRNF15 FEED14 FEED15 VSS rppd w=1u l=15u b=0
XRNF16 FEED15 FEED16 VSS rppd w=1u l=15u b=0
XRNF17 FEED16 FEED17 VSS rppd w=1u l=15u b=0
XRNF18 FEED17 FEED18 VSS rppd w=1u l=15u b=0
XRNF19 FEED18 FEED19 VSS rppd w=1u l=15u b=0
XRNF20 FEED19 QBASE_DRIVE VSS rppd w=1u l=15u b=0
XCFF MIRROR QBASE_DRIVE cap_cmim w=18u l=18u          ; 0.5 pF, keeps Qr diode-connected above the 10 R_f corner
XRFA MIRROR FILT VSS rppd w=1u l=15u b=0             ; R_f/2, about 4 kohm
XRFB FILT BIAS VSS rppd w=1u l=15u b=0               ; R_f/2

* 20 pF, 2 MHz corner with R_f/2
XCF1 FILT VSS cap_cmim w=58u l=58u
XCF2 FILT VSS cap_cmim w=58u l=58u
XCF3 FILT VSS cap_cmim w=58u l=58u
XCF4 FILT VSS cap_cmim w=58u l=58u
.ends base_bias_mirror

* whole block with both local loops brought out
* In use GATEP_LOOP is tied to GATEP and QBASE_DRIVE to QBASE. The loop-gain bench opens them.
.subckt base_bias_open BIAS GATEP GATEP_LOOP QBASE_DRIVE QBASE MIRROR VBEA DEGEN CASCODE_GATE VDDB VSS

XREF GATEP GATEP_LOOP VBEA DEGEN VDDB VSS base_bias_reference
XCGATE GATEP VDDB cap_cmim w=60u l=60u               ; holds the gate to the rail above 1 MHz

* output copy, 15x MPB, cascoded
* The cascode holds the drain of MOUT at a fixed depth below the rail, so the rail reaches the
* copy through neither the drain capacitance nor the Cgd of MOUT. With 35 uA in the core and
* 15 times that in MOUT, the rejection at 1 MHz is about 1 dB better than with 52 uA and 10
* times, and the wide MOUT needs less of the stack.
XMOUT SOURCE_CASCODE GATEP VDDB VDDB sg13_hv_pmos w=2400u l=10u ng=120 as=480p ad=456p ps=2448u pd=2446u
XMCAS MIRROR CASCODE_GATE SOURCE_CASCODE SOURCE_CASCODE sg13_hv_pmos w=400u l=0.5u ng=20 as=76p ad=76p ps=430u pd=430u ; short, so its drain adds little to MIRROR

* cascode gate, one VSG of a narrow diode below the rail
* MCB has the length of MCAS, so the difference of their VSG, which is the VDS of MOUT, follows
* the VDSAT of MOUT over process and temperature.
XMCB CASCODE_GATE CASCODE_GATE VDDB VDDB sg13_hv_pmos w=2.6u l=0.5u ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XQCB CASCODE_GATE VBEA VSS VSS npn13G2 Nx=1             ; copy of the core current
XCCB CASCODE_GATE VDDB cap_cmim w=30u l=30u

XMIR MIRROR QBASE_DRIVE QBASE BIAS VSS base_bias_mirror
.ends base_bias_open

* inner nets as ports, so that benches probe them by one name in the schematic and the extraction
.subckt base_bias BIAS GATEP MIRROR VBEA DEGEN CASCODE_GATE VDDB VSS
XOPEN BIAS GATEP GATEP QBASE QBASE MIRROR VBEA DEGEN CASCODE_GATE VDDB VSS base_bias_open
.ends base_bias
