Base bias: power-up, bias figures and supply rejection of the input-device current
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../lna/base_bias.spice

.param vsupply=2.2
.temp 27
.option method=gear reltol=1e-4

* Supply with source impedance and rail filter
VSUP SUPPLY_SOURCE 0 PWL(0 0 10u {vsupply})
VTONE SUPPLY_TONE SUPPLY_SOURCE SIN(0 0 3e6 40u)
RSOURCE SUPPLY_TONE SUPPLY_L 0.5
LSOURCE SUPPLY_L VDD 1n
RRAIL VDD VDDB 60
CRAIL VDDB 0 50p

XB BIAS GATEP MIRROR VBEA DEGEN CASCODE_GATE VDDB 0 base_bias

* Input device, four Nx=5 units, collectors held at 1.1 V
XQ1A COL BIAS EMIT 0 npn13G2 Nx=5
XQ1B COL BIAS EMIT 0 npn13G2 Nx=5
XQ1C COL BIAS EMIT 0 npn13G2 Nx=5
XQ1D COL BIAS EMIT 0 npn13G2 Nx=5
RCOIL EMIT 0 0.3
VCOLLECTOR COLLECTOR_SUPPLY 0 1.1
RCOLLECTOR COLLECTOR_SUPPLY COL 10

.control
set num_threads=1
set noaskquit
save v(vdd) v(vddb) v(bias) v(col) v(emit) v(mirror) v(xb.qbase) i(vcollector)
+ @n.xb.xopen.xmout.nsg13_hv_pmos[ids] @n.xb.xopen.xref.xmpb.nsg13_hv_pmos[ids]

* Power-up, read at 30 us and at 60 us
tran 10n 60u
let ic1 = -i(vcollector)
let iblock = (v(vdd) - v(vddb))/60
let iref = @n.xb.xopen.xmout.nsg13_hv_pmos[ids]
let icore = @n.xb.xopen.xref.xmpb.nsg13_hv_pmos[ids]
let vds_out = v(vddb) - v(mirror)
let vce_qr = v(mirror)
let vce_q1 = v(col) - v(emit)
foreach when 30u 60u
  meas tran m_ic1 find ic1 at=$when
  meas tran m_iref find iref at=$when
  meas tran m_icore find icore at=$when
  meas tran m_vds find vds_out at=$when
  meas tran m_vceqr find vce_qr at=$when
  meas tran m_vceq1 find vce_q1 at=$when
  meas tran m_iblock find iblock at=$when
  meas tran m_bias find v(bias) at=$when
  let ic1_ma = m_ic1*1e3
  let iref_ua = m_iref*1e6
  let icore_ua = m_icore*1e6
  let iblock_ua = m_iblock*1e6
  echo "at $when"
  echo "ic1_ma = $&ic1_ma"
  echo "iref_ua = $&iref_ua"
  echo "icore_ua = $&icore_ua"
  echo "vds_out_v = $&m_vds"
  echo "vce_qr_v = $&m_vceqr"
  echo "vce_q1_v = $&m_vceq1"
  echo "vbias_v = $&m_bias"
  echo "iblock_ua = $&iblock_ua"
end

* Supply rejection, 10 mV tone from 40 us
* Each run keeps only a window of whole periods after 2 us of settling, so the Fourier sum
* below sees a uniform grid that starts on a period boundary.
foreach freq 1e6 3e6 10e6 30e6 100e6
  let period = 1/$freq
  let periods = 10
  if $freq > 5e6
    let periods = 40
  end
  let tbegin = 40u + ceil(2u/period)*period
  let tend = tbegin + periods*period
  let tstep = period/200
  alter @vtone[sin] = [ 0 10m $freq 40u ]
  tran $&tstep $&tend $&tbegin $&tstep
  linearize v(vdd) i(vcollector)
  let points = length(time) - 1
  let phase = 2*pi*$freq*(time - time[0])
  let vsup = v(vdd)[0,points-1]
  let icol = -i(vcollector)[0,points-1]
  let cosine = cos(phase)[0,points-1]
  let sine = sin(phase)[0,points-1]
  let vmean = mean(vsup)
  let imean = mean(icol)
  let vamp = 2*sqrt(mean(vsup*cosine)^2 + mean(vsup*sine)^2)
  let iamp = 2*sqrt(mean(icol*cosine)^2 + mean(icol*sine)^2)
  let psrr_db = 20*log10((vamp/vmean)/(iamp/imean))
  let vamp_mv = vamp*1e3
  let iamp_ua = iamp*1e6
  echo "psrr_freq_hz = $freq"
  echo "psrr_vamp_mv = $&vamp_mv"
  echo "psrr_iamp_ua = $&iamp_ua"
  echo "psrr_db = $&psrr_db"
end
.endc
.end
