LNA supply rejection, supply tones after power-up
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

.param ramp=10u tone_on=40u

* ramp plus a 10 mV tone, through 0.5 ohm and 1 nH; the tone frequency is set per run below
Vsupply supply_ramp 0 pwl(0 0 {ramp} {vdd})
Vtone supply supply_ramp sin(0 10m 3meg {tone_on})
Rlead supply lead 0.5
Llead lead pin 1n

Vband_drive band_drive 0 0
Rband band_drive band 1k
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout band pin 0 lna

* breakpoints 128 a tone period from the tone on; rescaled per run
Vsteps steps 0 pulse(0 1 {tone_on} 1n 1n 1n 4n)
Rsteps steps 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pin l.xdut.xle.l1#branch

* 3 MHz first: the electrothermal and Cmu terms peak there
foreach frequency 3000000 1000000 10000000 30000000 100000000
  let period = 1 / $frequency
  let edge = period / 128
  let tone_on = 40e-6
  let stop = tone_on + 3 * period
  alter @Vtone[sin] = [ 0 10m $frequency $&tone_on ]
  let pulse_period = 4 * edge
  alter @Vsteps[pulse] = [ 0 1 $&tone_on $&edge $&edge $&edge $&pulse_period ]
  * The record begins at the tone (TSTART) because the measurement counts the settling
  * period from its first point. With the power-up kept, a short record would pass.
  tran 10n $&stop $&tone_on 200n
  let vdd = v(pin)
  let ie = l.xdut.xle.l1#branch
  wrdata psrr_f{$frequency}.txt vdd ie
end
.endc
.end
