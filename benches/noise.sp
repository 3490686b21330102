LNA noise figure in both band states
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

Vsupply_low supply_low 0 {vdd}
Rlead_low supply_low lead_low 0.5
Llead_low lead_low vdd_low 1n
Vsupply_high supply_high 0 {vdd}
Rlead_high supply_high lead_high 0.5
Llead_high lead_high vdd_high 1n

Vband_low band_drive_low 0 0
Rband_low band_drive_low band_low 1k
Vband_high band_drive_high 0 {vdd}
Rband_high band_drive_high band_high 1k

Xlow rfin_low rfout_low band_low vdd_low 0 lna
Xhigh rfin_high rfout_high band_high vdd_high 0 lna

* 50 ohm sources, held at 290 K below; noiseless 50 ohm loads
Vsource_low emf_low 0 dc 0 ac 1
Rsource_low emf_low rfin_low 50
Rload_low rfout_low 0 50 noisy=0
Vsource_high emf_high 0 dc 0 ac 1
Rsource_high emf_high rfin_high 50
Rload_high rfout_high 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* An instance temp did not hold in ngspice, so the source resistors get dtemp = 290 K - T.
let source_dtemp = 16.85 - $temp
alter Rsource_low dtemp = $&source_dtemp
alter Rsource_high dtemp = $&source_dtemp

* supply lead swept as in the S-parameter bench
foreach lead 0.03n 0.1n 0.3n 1n
  alter llead_low = $lead
  alter llead_high = $lead

  noise v(rfout_low) Vsource_low lin 21 3.4e9 3.6e9
  setplot previous
  wrdata noise_low_{$lead}.txt inoise_spectrum

  noise v(rfout_high) Vsource_high lin 21 3.6e9 3.8e9
  setplot previous
  wrdata noise_high_{$lead}.txt inoise_spectrum
end
.endc
.end
