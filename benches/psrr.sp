LNA supply rejection, supply tones in sequence after one power-up
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

* One power-up, then the five tones one after another, highest first, each for three whole
* periods: one to settle and two to measure. measure/psrr.py holds the same order and lengths.
* Together rather than in sequence, the record would need whole periods of 1 MHz (3 us with
* settling) at the step of 100 MHz, some 38,000 breakpoints against 1,920 here, and 1 MHz
* would put its third harmonic on 3 MHz (at 0.45 % ripple, about (0.45 %)^2 of the tone).
* Highest first: a tone leaves a tail in the slow bias filters of about its ripple over
* omega tau, smaller than the next, lower tone's own switch-on transient, which that tone's
* settling period covers anyway. Lowest first, the tail of 30 MHz would still be decaying
* through the thermal pole (near 30 MHz) in the 100 MHz window.
.param ramp=10u tone_on=40u tone_periods=3
.param tone1=100meg tone2=30meg tone3=10meg tone4=3meg tone5=1meg
.param start2={tone_on+tone_periods/tone1} start3={start2+tone_periods/tone2}
.param start4={start3+tone_periods/tone3} start5={start4+tone_periods/tone4}
.param tones_off={start5+tone_periods/tone5}

* A 10 mV tone from {on} for whole periods: a second source of opposite sign, started
* those periods later, cancels it from a zero crossing on. Breakpoints 128 a period while
* it lasts, and none after.
.subckt tone a b frequency=1meg on=0
Von a off sin(0 10m {frequency} {on})
Voff off b sin(0 -10m {frequency} {on+tone_periods/frequency})
Vsteps steps 0 pulse(0 1 {on} {1/(128*frequency)} {1/(128*frequency)} {1/(128*frequency)}
+ {4/(128*frequency)} {32*tone_periods})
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
