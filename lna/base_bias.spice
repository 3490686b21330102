* Base bias of the input device

* delta-VBE reference, PTAT current so that gm of the input device stays constant
.subckt base_bias_reference GATEP GATEP_LOOP VBEA VDDB VSS

* PMOS mirror, 1:1
XMPA VBEA GATEP_LOOP VDDB VDDB sg13_hv_pmos w=160u l=10u ng=8 as=31.2p ad=30.4p ps=166.9u pd=163.8u ; L=10u for output resistance
XMPB GATEP GATEP VDDB VDDB sg13_hv_pmos w=160u l=10u ng=8 as=31.2p ad=30.4p ps=166.9u pd=163.8u

* core, one unit against eight
XQA VBEA VBEA VSS VSS npn13G2 Nx=1
XQB GATEP VBEA DEGEN VSS npn13G2 Nx=8              ; one Nx=8 device keeps the collector capacitance on GATEP low
XRPTAT DEGEN VSS VSS rppd w=2u l=8u b=0              ; VT ln(8)/52 uA, about 1.05 kohm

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
XRNF MIRROR QBASE_DRIVE VSS rppd w=1u l=305u b=0     ; 10 R_f, same width and material as R_f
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
.subckt base_bias_open BIAS GATEP GATEP_LOOP QBASE_DRIVE QBASE VDDB VSS

XREF GATEP GATEP_LOOP VBEA VDDB VSS base_bias_reference
XCGATE GATEP VDDB cap_cmim w=60u l=60u               ; holds the gate to the rail above 1 MHz

* output copy, 10x MPB, cascoded
* The cascode holds the drain of MOUT at a fixed depth below the rail, so the rail reaches the
* copy through neither the drain capacitance nor the Cgd of MOUT.
XMOUT SOURCE_CASCODE GATEP VDDB VDDB sg13_hv_pmos w=1600u l=10u ng=80 as=302p ad=301p ps=1633u pd=1630u
XMCAS MIRROR CASCODE_GATE SOURCE_CASCODE SOURCE_CASCODE sg13_hv_pmos w=400u l=0.5u ng=20 as=76p ad=76p ps=430u pd=430u ; short, so its drain adds little to MIRROR

* cascode gate, one VSG of a narrow diode below the rail
XMCB CASCODE_GATE CASCODE_GATE VDDB VDDB sg13_hv_pmos w=36u l=5u ng=2 as=9.4p ad=6.8p ps=56.7u pd=37.7u ; 1.4 V VSG puts 0.5 V across MOUT
XQCB CASCODE_GATE VBEA VSS VSS npn13G2 Nx=1             ; copy of the core current
XCCB CASCODE_GATE VDDB cap_cmim w=30u l=30u

XMIR MIRROR QBASE_DRIVE QBASE BIAS VSS base_bias_mirror
.ends base_bias_open

.subckt base_bias BIAS VDDB VSS
XOPEN BIAS GATEP GATEP QBASE QBASE VDDB VSS base_bias_open
.ends base_bias
