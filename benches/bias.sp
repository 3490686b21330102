LNA bias from supply ramps of 10 us and 1 ms, no RF
.include $ROOT/lna/lna_core.spice
.include $ROOT/lna/lna.spice

* fast and slow ramps, each through 0.5 ohm and 1 nH
Vsupply_fast supply_fast 0 pwl(0 0 10u {vdd})
Rlead_fast supply_fast lead_fast 0.5
Llead_fast lead_fast vdd_fast 1n
Vsupply_slow supply_slow 0 pwl(0 0 1m {vdd})
Rlead_slow supply_slow lead_slow 0.5
Llead_slow lead_slow vdd_slow 1n

* RF ports terminated, BAND left open
Rsource_fast rfin_fast 0 50
Rload_fast rfout_fast 0 50
Rsource_slow rfin_slow 0 50
Rload_slow rfout_slow 0 50

Xfast rfin_fast rfout_fast band_fast vdd_fast 0 lna
Xslow rfin_slow rfout_slow band_slow vdd_slow 0 lna

.control
set num_threads=1
save vdd_fast i(Vsupply_fast) l.xfast.xle.l1#branch l.xslow.xle.l1#branch
save xfast.emit xfast.tank xfast.xcore.xcascode.c1 xfast.xcore.xcascode_bias.diode xfast.xcore.xcascode_bias.middle xfast.xcore.xbase_bias.mirror
save xslow.emit xslow.tank xslow.xcore.xcascode.c1 xslow.xcore.xcascode_bias.diode xslow.xcore.xcascode_bias.middle xslow.xcore.xbase_bias.mirror
tran 100n 1.1m 0 1u

* Ic1 20 us after each ramp, from the emitter coil current (Ic1 plus the small Ib1)
let ie_fast = abs(l.xfast.xle.l1#branch)
let ie_slow = abs(l.xslow.xle.l1#branch)
meas tran ic_fast find ie_fast at=30u
meas tran ic_slow find ie_slow at=1.02m
let ic1_ma = 1e3 * ic_fast
if ic_slow < ic_fast
  let ic1_ma = 1e3 * ic_slow
end

* supply power over the settled end
let power_fast = -v(vdd_fast) * i(Vsupply_fast)
meas tran power avg power_fast from=1.0m to=1.1m
let supply_mw = 1e3 * power

* VCE of every HBT over the settled end, both copies
let vce_max_v = 0
let vce_min_v = 10
foreach copy xfast xslow
  let vce_q1 = v({$copy}.xcore.xcascode.c1) - v({$copy}.emit)
  let vce_q2 = v({$copy}.tank) - v({$copy}.xcore.xcascode.c1)
  let vce_diode_upper = v({$copy}.xcore.xcascode_bias.diode) - v({$copy}.xcore.xcascode_bias.middle)
  let vce_diode_lower = v({$copy}.xcore.xcascode_bias.middle)
  let vce_mirror = v({$copy}.xcore.xbase_bias.mirror)
  foreach device vce_q1 vce_q2 vce_diode_upper vce_diode_lower vce_mirror
    meas tran settled avg {$device} from=1.0m to=1.1m
    echo $copy $device settled $&settled
    if settled > vce_max_v
      let vce_max_v = settled
    end
    if settled < vce_min_v
      let vce_min_v = settled
    end
  end
end

echo ic1_ma = $&ic1_ma
echo supply_mw = $&supply_mw
echo vce_max_v = $&vce_max_v
echo vce_min_v = $&vce_min_v
.endc
.end
