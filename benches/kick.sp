Leytherm VC kick at each threshold over the supply range
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the third flips are read
.ic v(xleytherm.vc)=0.6
.tran 5n 12u
.control
set num_threads=1
save v(xleytherm.up) v(xleytherm.vc)
let supply = vector(3)
let supply[0] = 1.62
let supply[1] = 1.8
let supply[2] = 1.98
let kick_l = vector(3)
let kick_h = vector(3)
foreach index 0 1 2
  let vnow = const.supply[$index]
  alter @vdd[pwl] = [ 0 $&vnow 1 $&vnow ]
  run
  let vhalf = 0.5*const.supply[$index]
  * kick: VC's step in the first 50 ns after each flip beyond the new ramp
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
end
setplot const
print kick_l kick_h
let kick_l_supply_mv = abs(kick_l[2] - kick_l[0])
let kick_h_supply_mv = abs(kick_h[2] - kick_h[0])
print kick_l_supply_mv kick_h_supply_mv
.endc
.end
