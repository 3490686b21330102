LNA bias from supply ramps of 10 us and 1 ms, no RF
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

* supply through 0.5 ohm and 1 nH, ramped over 10 us first and then over 1 ms
Vsupply supply 0 pwl(0 0 10u {vdd})
Rlead supply lead 0.5
Llead lead vdd 1n

* RF ports terminated, BAND left open
Rsource rfin 0 50
Rload rfout 0 50

Xdut rfin rfout band vdd 0 lna

* Gear integration, because the trapezoidal rule stalls the 1 ms ramp at 100 C where the
* base-bias reference starts near 0.87 V. Stability is shown by the loop-gain deck and the
* S-parameters, not by this bench.
.option method=gear

.control
set num_threads=1
save supply vdd i(Vsupply) l.xdut.xle.l1#branch
save xdut.emit xdut.tank xdut.xcore.c1 xdut.xcore.diode xdut.xcore.mirror
+ xdut.xcore.gatep xdut.xcore.vbea xdut.xcore.degen xdut.xcore.cascode_gate

* Each ramp is its own run. Two copies in one run stalled the 1 ms ramp at 100 C on a
* time step forced by the other copy. Figures cross from one run to the next as shell
* variables, because vectors stay with the plot of their run.
set vce_max_text = 0
set vce_min_text = 10
set vce_peak_text = 0

* 10 us ramp, Ic1 20 us after it from the emitter coil current (Ic1 plus the small Ib1)
tran 100n 40u 0 200n
let supply_v = v(supply)[length(v(supply)) - 1]
set supply_text = "$&supply_v"
let ie = abs(l.xdut.xle.l1#branch)
meas tran ic_now find ie at=30u
let ic_ma = 1e3 * ic_now
set ic_fast_text = "$&ic_ma"

* VCE of every HBT over the settled end, and its highest instantaneous value over the whole
* run, ramp included (vce_peak_v, the safe-operating figure of the power-up)
let vce_max_v = $vce_max_text
let vce_min_v = $vce_min_text
let vce_q1 = v(xdut.xcore.c1) - v(xdut.emit)
let vce_q2 = v(xdut.tank) - v(xdut.xcore.c1)
let vce_casc_diode = v(xdut.xcore.diode)
let vce_mirror = v(xdut.xcore.mirror)
let vce_core_unit = v(xdut.xcore.vbea)
let vce_core_eight = v(xdut.xcore.gatep) - v(xdut.xcore.degen)
let vce_cascode_sink = v(xdut.xcore.cascode_gate)
let vce_peak_v = $vce_peak_text
foreach device vce_q1 vce_q2 vce_casc_diode vce_mirror vce_core_unit vce_core_eight vce_cascode_sink
  meas tran settled avg {$device} from=30u to=40u
  echo fast $device settled $&settled
  if settled > vce_max_v
    let vce_max_v = settled
  end
  if settled < vce_min_v
    let vce_min_v = settled
  end
  let peak = vecmax({$device})
  echo fast $device peak $&peak
  if peak > vce_peak_v
    let vce_peak_v = peak
  end
end
set vce_max_text = "$&vce_max_v"
set vce_min_text = "$&vce_min_v"
set vce_peak_text = "$&vce_peak_v"

* 1 ms ramp
alter @Vsupply[pwl] = [ 0 0 1m $supply_text ]
tran 100n 1.1m 0 1u
let ie = abs(l.xdut.xle.l1#branch)
meas tran ic_now find ie at=1.02m
let ic1_ma = 1e3 * ic_now
let ic_fast_ma = $ic_fast_text
if ic_fast_ma < ic1_ma
  let ic1_ma = ic_fast_ma
end

* supply power over the settled end
let power_now = -v(vdd) * i(Vsupply)
meas tran power avg power_now from=1.0m to=1.1m
let supply_mw = 1e3 * power

let vce_max_v = $vce_max_text
let vce_min_v = $vce_min_text
let vce_q1 = v(xdut.xcore.c1) - v(xdut.emit)
let vce_q2 = v(xdut.tank) - v(xdut.xcore.c1)
let vce_casc_diode = v(xdut.xcore.diode)
let vce_mirror = v(xdut.xcore.mirror)
let vce_core_unit = v(xdut.xcore.vbea)
let vce_core_eight = v(xdut.xcore.gatep) - v(xdut.xcore.degen)
let vce_cascode_sink = v(xdut.xcore.cascode_gate)
let vce_peak_v = $vce_peak_text
foreach device vce_q1 vce_q2 vce_casc_diode vce_mirror vce_core_unit vce_core_eight vce_cascode_sink
  meas tran settled avg {$device} from=1.0m to=1.1m
  echo slow $device settled $&settled
  if settled > vce_max_v
    let vce_max_v = settled
  end
  if settled < vce_min_v
    let vce_min_v = settled
  end
  let peak = vecmax({$device})
  echo slow $device peak $&peak
  if peak > vce_peak_v
    let vce_peak_v = peak
  end
end
set vce_max_text = "$&vce_max_v"
set vce_min_text = "$&vce_min_v"
set vce_peak_text = "$&vce_peak_v"

echo ic1_ma = $&ic1_ma
echo supply_mw = $&supply_mw
echo vce_max_v = $vce_max_text
echo vce_min_v = $vce_min_text
echo vce_peak_v = $vce_peak_text
.endc
.end
