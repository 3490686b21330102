LNA power-up and tone transient in both band states
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

.param ramp=10u tone_on=30u

* supplies ramp from zero through 0.5 ohm and 1 nH
Vsupply_low supply_low 0 pwl(0 0 {ramp} {vdd})
Rlead_low supply_low lead_low 0.5
Llead_low lead_low vdd_low 1n
Vsupply_high supply_high 0 pwl(0 0 {ramp} {vdd})
Rlead_high supply_high lead_high 0.5
Llead_high lead_high vdd_high 1n

* BAND left open in the low copy (the pull-down must select the low band), driven high in the other
Vband_high band_drive_high 0 pwl(0 0 {ramp} {vdd})
Rband_high band_drive_high band_high 1k

Xlow rfin_low rfout_low band_open vdd_low 0 lna
Xhigh rfin_high rfout_high band_high vdd_high 0 lna

* -30 dBm available from 50 ohm: 20 mV EMF amplitude, switched on after the bias has settled
Vsource_low emf_low 0 sin(0 20m 3.5g {tone_on})
Rsource_low emf_low rfin_low 50
Rload_low rfout_low 0 50
Vsource_high emf_high 0 sin(0 20m 3.7g {tone_on})
Rsource_high emf_high rfin_high 50
Rload_high rfout_high 0 50

* Breakpoints every 5 ps from the tone on force fine steps in the RF window only.
Vsteps steps 0 pulse(0 1 {tone_on} 5p 5p 5p 20p)
Rsteps steps 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf_low rfout_low emf_high rfout_high

* TMAX is set, or ngspice would cap the step at TSTEP
tran 1n 30.005u 0 50n

let out_low = rfout_low
let out_high = rfout_high
wrdata tran.txt emf_low out_low emf_high out_high
let points = length(time)
echo tran_points $&points
.endc
.end
