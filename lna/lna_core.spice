* LNA core: the five blocks, the tank supply and its decoupling
.subckt lna_core IN EMIT TANK OUT BAND VDD VSS CGND VTANK
Xcascode IN EMIT TANK OUT BIAS CASC C1 VSS cascode
Xbase_bias BIAS GATEP MIRROR VBEA DEGEN CASCODE_GATE VDDB VSS base_bias
Xcascode_bias CASC DIODE VDDB VSS CGND cascode_bias
Xtank_bank TANK BAND VTANK VSS tank_bank
Xrail_filter VDD VDDB VSS rail_filter

* tank supply feed, 10 ohm
* It damps the decoupling against the supply lead. Without it 24 pF on VDD resonates in band
* with about 0.08 nH of lead and puts up to 7 ohm in series with the tank; behind 10 ohm the
* peaks stay within 7 MHz for any lead from 0.03 to 3 nH. Drop 50 to 65 mV at the core current.
Xtank_feed VDD VTANK VSS rsil w=12u l=16u

* tank decoupling, 24 pF at Ld's cold end
Xdecouple1 VTANK VSS cap_cmim w=63u l=63u
Xdecouple2 VTANK VSS cap_cmim w=63u l=63u
Xdecouple3 VTANK VSS cap_cmim w=63u l=63u
Xdecouple4 VTANK VSS cap_cmim w=63u l=63u
.ends lna_core
