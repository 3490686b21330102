LNA S-parameters in both band states
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

* The operating point takes ngspice's default reltol. At slow HBTs and MOS with fast resistors
* and capacitors, 100 C, Newton and gmin stepping fail at 1e-4; the small-signal figures do
* not need the tighter tolerance, which the power-up transients keep.
.option reltol=1e-3

* supplies through 0.5 ohm and a series inductance, swept below
Vsupply_low supply_low 0 {vdd}
Rlead_low supply_low lead_low 0.5
Llead_low lead_low vdd_low 1n
Vsupply_high supply_high 0 {vdd}
Rlead_high supply_high lead_high 0.5
Llead_high lead_high vdd_high 1n

* BAND driven low and high through 1 kohm
Vband_low band_drive_low 0 0
Rband_low band_drive_low band_low 1k
Vband_high band_drive_high 0 {vdd}
Rband_high band_drive_high band_high 1k

Xlow rfin_low rfout_low band_low vdd_low 0 lna
Xhigh rfin_high rfout_high band_high vdd_high 0 lna

* 50 ohm ports
Vport1 rfin_low 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout_low 0 dc 0 ac 0 portnum 2 z0 50
Vport3 rfin_high 0 dc 0 ac 0 portnum 3 z0 50
Vport4 rfout_high 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ld returns through the core's decoupling, so the supply lead is swept, 0.03 to 1 nH.
* 10 MHz steps: 20 points in each band, K and B1 up to 20 GHz
foreach lead 0.03n 0.1n 0.3n 1n
  alter llead_low = $lead
  alter llead_high = $lead
  sp lin 1991 0.1e9 20e9

  let s11 = S_1_1
  let s21 = S_2_1
  let s12 = S_1_2
  let s22 = S_2_2
  wrdata sp_low_{$lead}.txt s11 s21 s12 s22

  let s11 = S_3_3
  let s21 = S_4_3
  let s12 = S_3_4
  let s22 = S_4_4
  wrdata sp_high_{$lead}.txt s11 s21 s12 s22
end
.endc
.end
