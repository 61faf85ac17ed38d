Leytherm rate over the supply range
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the first period is left to settle
.ic v(xleytherm.vc)=0.6
.tran 5n 20u
.control
set num_threads=1
save v(out) v(xleytherm.up) v(xleytherm.vc)
let supply = vector(3)
let supply[0] = 1.62
let supply[1] = 1.8
let supply[2] = 1.98
let freq = vector(3)
let spread = vector(3)
let kick_l = vector(3)
let kick_h = vector(3)
foreach index 0 1 2
  let vnow = const.supply[$index]
  alter @vdd[pwl] = [ 0 $&vnow 1 $&vnow ]
  run
  let vhalf = 0.5*const.supply[$index]
  meas tran t2 when v(out)=$&vhalf rise=2
  meas tran t3 when v(out)=$&vhalf rise=3
  meas tran t4 when v(out)=$&vhalf rise=4
  meas tran t5 when v(out)=$&vhalf rise=5
  meas tran t6 when v(out)=$&vhalf rise=6
  let periods = vector(4)
  let periods[0] = t3 - t2
  let periods[1] = t4 - t3
  let periods[2] = t5 - t4
  let periods[3] = t6 - t5
  * kick: VC's step in the first 50 ns after each flip beyond the new ramp, third flips
  meas tran tl when v(xleytherm.up)=$&vhalf rise=2
  meas tran th when v(xleytherm.up)=$&vhalf fall=3
  let tlk = tl + 50n
  let tlr = tl + 150n
  let thk = th + 50n
  let thr = th + 150n
  meas tran vcl find v(xleytherm.vc) at=$&tl
  meas tran vcl50 find v(xleytherm.vc) at=$&tlk
  meas tran vcl150 find v(xleytherm.vc) at=$&tlr
  meas tran vch find v(xleytherm.vc) at=$&th
  meas tran vch50 find v(xleytherm.vc) at=$&thk
  meas tran vch150 find v(xleytherm.vc) at=$&thr
  let const.kick_l[$index] = 1e3*((vcl50 - vcl) - (vcl150 - vcl50)/2)
  let const.kick_h[$index] = 1e3*((vch50 - vch) - (vch150 - vch50)/2)
  let const.freq[$index] = 4/(t6-t2)
  let const.spread[$index] = 100*(vecmax(periods) - vecmin(periods))/mean(periods)
end
setplot const
let f162_khz = freq[0]/1e3
let f180_khz = freq[1]/1e3
let f198_khz = freq[2]/1e3
let freq_change_pct = 100*(vecmax(freq)-vecmin(freq))/freq[1]
let period_spread_pct = vecmax(spread)
print f162_khz f180_khz f198_khz period_spread_pct
print freq_change_pct
let kick_l_supply_mv = abs(kick_l[2] - kick_l[0])
let kick_h_supply_mv = abs(kick_h[2] - kick_h[0])
print kick_l_supply_mv kick_h_supply_mv
.endc
.end
