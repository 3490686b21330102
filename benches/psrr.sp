LNA supply rejection, supply tones in sequence after one power-up
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

* One power-up, then the five tones one after another, highest first, each for three whole
* periods (one to settle, two to measure). measure/psrr.py holds the same order and lengths.
* Highest first, because a tone's tail in the slow bias filters is smaller than the next
* tone's own switch-on, which that tone's settling period covers. All five at once would
* need the 100 MHz step over whole periods of 1 MHz.
.param ramp=10u tone_on=40u tone_periods=3
.param tone1=100meg tone2=30meg tone3=10meg tone4=3meg tone5=1meg
.param start2={tone_on+tone_periods/tone1} start3={start2+tone_periods/tone2}
.param start4={start3+tone_periods/tone3} start5={start4+tone_periods/tone4}
.param tones_off={start5+tone_periods/tone5}

* A 10 mV tone for whole periods from {on}: a second source of opposite sign, started
* those periods later, cancels it from a zero crossing on.
* 32 breakpoints a period, which ngspice fills to about 140 steps. At tt the five tones
* come within 0.03 dB of 128 breakpoints a period in 40 % of the time.
.subckt tone a b frequency=1meg on=0
Von a off sin(0 10m {frequency} {on})
Voff off b sin(0 -10m {frequency} {on+tone_periods/frequency})
Vsteps steps 0 pulse(0 1 {on} {1/(32*frequency)} {1/(32*frequency)} {1/(32*frequency)}
+ {4/(32*frequency)} {8*tone_periods})
Rsteps steps 0 1k
.ends tone

* ramp plus the tones, through 0.5 ohm and 1 nH
Vsupply supply_ramp 0 pwl(0 0 {ramp} {vdd})
Xtone1 supply_ramp tone1_out tone frequency={tone1} on={tone_on}
Xtone2 tone1_out tone2_out tone frequency={tone2} on={start2}
Xtone3 tone2_out tone3_out tone frequency={tone3} on={start3}
Xtone4 tone3_out tone4_out tone frequency={tone4} on={start4}
Xtone5 tone4_out supply tone frequency={tone5} on={start5}
Rlead supply lead 0.5
Llead lead pin 1n

Vband_drive band_drive 0 0
Rband band_drive band 1k
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout band pin 0 lna

* The record begins at the first tone (TSTART) because the measurement places each tone's
* window from its first point. With the power-up kept, a short record would pass.
* TMAX is set, or ngspice would cap the step at TSTEP over the power-up.
.tran 10n {tones_off} {tone_on} 200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pin l.xdut.xle.l1#branch
run
let vdd = v(pin)
let ie = l.xdut.xle.l1#branch
wrdata psrr.txt vdd ie
.endc
.end
