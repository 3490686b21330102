Base bias: loop gain of the delta-VBE reference and of the Qr mirror loop
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../lna/base_bias.spice

.temp 27
* the sign-off options, as every whole-LNA bench has them
.option reltol=1e-4 rshunt=1e13 gmin=1e-15

* Each loop is opened with 1 GH (closed at DC, open from 1 kHz) and driven through 1 F.
* The return side keeps the load it drives in use: the gate of MPA for the reference loop,
* the two Qr bases for the mirror loop. The Qr replica is biased from its own source, set
* to the Qr base voltage after the operating point, so no DC flows through the 10 R_f leg.
* VBIC's self-heating term has the wrong sign in small-signal analysis. At the 35 uA and
* 0.5 mA of these loops its effect on the loop gain is negligible.

VSUPPLY VDDB 0 2.2

* reference loop, opened at the gate of MPA
XOPEN_REF BIAS_REF GATEP_REF GATEP_LOOP_REF QBASE_REF QBASE_REF MIRROR_REF VBEA_REF DEGEN_REF CASCODE_GATE_REF VDDB 0 base_bias_open
LBREAK_REF GATEP_REF GATEP_LOOP_REF 1G
CINJECT_REF INJECT_REF GATEP_LOOP_REF 1
VINJECT_REF INJECT_REF 0 DC 0 AC 1
XGATE_LOAD_REF GATE_LOAD_DRAIN_REF GATEP_REF VDDB VDDB sg13_hv_pmos w=160u l=10u ng=8 as=30.4p ad=30.4p ps=163u pd=163u
VGATE_LOAD_REF GATE_LOAD_DRAIN_REF 0 0.77
XQ1A_REF COLLECTOR_REF BIAS_REF 0 0 npn13G2 Nx=5
XQ1B_REF COLLECTOR_REF BIAS_REF 0 0 npn13G2 Nx=5
XQ1C_REF COLLECTOR_REF BIAS_REF 0 0 npn13G2 Nx=5
XQ1D_REF COLLECTOR_REF BIAS_REF 0 0 npn13G2 Nx=5
VCOLLECTOR_REF COLLECTOR_REF 0 1.1

* mirror loop, opened at the Qr bases
XOPEN_MIR BIAS_MIR GATEP_MIR GATEP_MIR QBASE_DRIVE_MIR QBASE_MIR MIRROR_MIR VBEA_MIR DEGEN_MIR CASCODE_GATE_MIR VDDB 0 base_bias_open
LBREAK_MIR QBASE_DRIVE_MIR QBASE_MIR 1G
CINJECT_MIR INJECT_MIR QBASE_MIR 1
VINJECT_MIR INJECT_MIR 0 DC 0 AC 1
XQR_LOAD1 REPLICA_COLLECTOR REPLICA_BASE 0 0 npn13G2 Nx=1
XQR_LOAD2 REPLICA_COLLECTOR REPLICA_BASE 0 0 npn13G2 Nx=1
VREPLICA_COLLECTOR REPLICA_COLLECTOR 0 0.87
CREPLICA QBASE_DRIVE_MIR REPLICA_BASE 1
LREPLICA REPLICA_SOURCE REPLICA_BASE 1G
VREPLICA REPLICA_SOURCE 0 0.8
XQ1A_MIR COLLECTOR_MIR BIAS_MIR 0 0 npn13G2 Nx=5
XQ1B_MIR COLLECTOR_MIR BIAS_MIR 0 0 npn13G2 Nx=5
XQ1C_MIR COLLECTOR_MIR BIAS_MIR 0 0 npn13G2 Nx=5
XQ1D_MIR COLLECTOR_MIR BIAS_MIR 0 0 npn13G2 Nx=5
VCOLLECTOR_MIR COLLECTOR_MIR 0 1.1

.control
set num_threads=1
set noaskquit

op
let qbase_v = v(qbase_mir)
echo "mirror_qbase_v = $&qbase_v"
alter vreplica dc = $&qbase_v
op
let replica_ua = -i(vreplica_collector)*1e6
let ic1_ref_ma = -i(vcollector_ref)*1e3
let ic1_mir_ma = -i(vcollector_mir)*1e3
echo "replica_ic_ua = $&replica_ua"
echo "ic1_ref_ma = $&ic1_ref_ma"
echo "ic1_mir_ma = $&ic1_mir_ma"

ac dec 50 1e3 2e11

* reference: positive feedback, stable while the loop gain stays below one at every frequency
let loop_ref = v(gatep_ref)/v(gatep_loop_ref)
let loop_ref_db = db(loop_ref)
meas ac ref_loop_dc_db find loop_ref_db at=1e3
meas ac ref_loop_max_db max loop_ref_db
echo "ref_loop_dc_db = $&ref_loop_dc_db"
echo "ref_loop_max_db = $&ref_loop_max_db"

* mirror: negative feedback, phase margin at the unity-gain frequency
let loop_mir = -v(qbase_drive_mir)/v(qbase_mir)
let loop_mir_db = db(loop_mir)
let loop_mir_phase = 180/pi*cph(loop_mir)
meas ac mir_loop_dc_db find loop_mir_db at=1e3
meas ac mir_unity_hz when loop_mir_db=0 fall=1
meas ac mir_phase_deg find loop_mir_phase at=mir_unity_hz
let mir_margin_deg = 180 + mir_phase_deg
echo "mir_loop_dc_db = $&mir_loop_dc_db"
echo "mir_unity_hz = $&mir_unity_hz"
echo "mir_phase_margin_deg = $&mir_margin_deg"
.endc
.end
