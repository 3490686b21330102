Cascode base bias: operating point, supply transfer and loop gain of QD through RB
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../lna/cascode_bias.spice

.temp 27

* Supply at 2.4 V with a 1 V AC part. The Q2 base current is a DC sink at CASC: 7 uA is
* the tt, 27 C value in the whole LNA (22 uA at ss, 100 C). CGND is returned to ground.
VSUPPLY VDDB 0 DC 2.4 AC 1
XBIAS CASC DIODE VDDB 0 0 cascode_bias
IQ2BASE CASC 0 7u

* QD loop, opened at the QD base with 1 GH (closed at DC, open from 1 kHz) and driven
* through 1 F. The return side, the RB end, keeps its load: a replica QD base, biased from
* its own source at the QD base voltage after the operating point and AC-coupled through
* 1 F, so no extra DC flows through RB. Its collector sits at V(DIODE).
* VBIC's self-heating term has the wrong sign in small-signal analysis; at the 50 uA of QD
* its effect on the loop gain is negligible.
VSUPPLY_LOOP VDDB_LOOP 0 2.4
XOPEN CASC_LOOP DIODE_LOOP DB_RETURN DB_LOOP VDDB_LOOP 0 0 cascode_bias_open
IQ2BASE_LOOP CASC_LOOP 0 7u
LBREAK DB_RETURN DB_LOOP 1G
CINJECT INJECT DB_LOOP 1
VINJECT INJECT 0 DC 0 AC 1
XQD_LOAD REPLICA_COLLECTOR REPLICA_BASE 0 0 npn13G2 Nx=1
VREPLICA_COLLECTOR REPLICA_COLLECTOR 0 1.0
CREPLICA DB_RETURN REPLICA_BASE 1
LREPLICA REPLICA_SOURCE REPLICA_BASE 1G
VREPLICA REPLICA_SOURCE 0 0.8

.control
set num_threads=1
set noaskquit

op
let db_v = v(db_loop)
let diode_v = v(diode_loop)
alter vreplica dc = $&db_v
alter vreplica_collector dc = $&diode_v
op
let casc_v = v(casc)
let a_v = v(xbias.xopen.a)
let vce_qd_v = v(diode)
echo "casc_v = $&casc_v"
echo "a_v = $&a_v"
echo "vce_qd_v = $&vce_qd_v"

ac dec 50 1e3 2e11

* supply to CASC, the part of a supply ripple that reaches the Q2 base
let casc_mag = mag(v(casc))
meas ac supply_casc_1meg find casc_mag at=1e6
meas ac supply_casc_3meg find casc_mag at=3e6
echo "supply_casc_1meg = $&supply_casc_1meg"
echo "supply_casc_3meg = $&supply_casc_3meg"

* QD through RB: negative feedback, phase margin at the unity-gain frequency
let loop_qd = -v(db_return)/v(db_loop)
let loop_qd_db = db(loop_qd)
let loop_qd_phase = 180/pi*cph(loop_qd)
meas ac qd_loop_dc_db find loop_qd_db at=1e3
meas ac qd_loop_max_db max loop_qd_db
echo "qd_loop_dc_db = $&qd_loop_dc_db"
echo "qd_loop_max_db = $&qd_loop_max_db"
meas ac qd_unity_hz when loop_qd_db=0 fall=1
meas ac qd_phase_deg find loop_qd_phase at=qd_unity_hz
let qd_margin_deg = 180 + qd_phase_deg
echo "qd_unity_hz = $&qd_unity_hz"
echo "qd_phase_margin_deg = $&qd_margin_deg"
.endc
.end
