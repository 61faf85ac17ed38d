Leytherm comparator thresholds, delay and kick on the real VC ramp
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the latch settles either way within the first half period
.ic v(xleytherm.vc)=0.6
.tran 5n 9u
.control
set num_threads=1
save v(out) v(xleytherm.vc) v(xleytherm.vl) v(xleytherm.vh)
let supply = vector(3)
let supply[0] = 1.62
let supply[1] = 1.8
let supply[2] = 1.98
let results = 0*vector(18)
let found = 0
let index = 0
while index < 3
  let vnow = const.supply[index]
  alter @vdd[pwl] = [ 0 $&vnow 1 $&vnow ]
  run
  let vhalf = 0.5*vnow

  * OUT rises when VC has come down to VL, and falls at VH
  let tl = -1
  let th = -1
  meas tran tl when v(out)=$&vhalf rise=2
  meas tran th when v(out)=$&vhalf fall=2
  if tl > 400e-9 and th > 400e-9
    let tla = tl - 300e-9
    let tlb = tl - 100e-9
    let tlk = tl + 50e-9
    let tlr = tl + 150e-9
    let tha = th - 300e-9
    let thb = th - 100e-9
    let thk = th + 50e-9
    let thr = th + 150e-9
    meas tran vcl find v(xleytherm.vc) at=$&tl
    meas tran vcla find v(xleytherm.vc) at=$&tla
    meas tran vclb find v(xleytherm.vc) at=$&tlb
    meas tran vcl50 find v(xleytherm.vc) at=$&tlk
    meas tran vcl150 find v(xleytherm.vc) at=$&tlr
    meas tran vch find v(xleytherm.vc) at=$&th
    meas tran vcha find v(xleytherm.vc) at=$&tha
    meas tran vchb find v(xleytherm.vc) at=$&thb
    meas tran vch50 find v(xleytherm.vc) at=$&thk
    meas tran vch150 find v(xleytherm.vc) at=$&thr
    meas tran vl find v(xleytherm.vl) at=$&tl
    meas tran vh find v(xleytherm.vh) at=$&th
    let base = 6*index
    let const.results[base] = 1e3*(vcl - vl)
    let const.results[base+1] = 1e3*(vch - vh)
    * delay: time since the ramp before the edge crossed the tap
    let const.results[base+2] = 1e9*(vcl - vl)/((vclb - vcla)/200e-9)
    let const.results[base+3] = 1e9*(vch - vh)/((vchb - vcha)/200e-9)
    * kick: VC's step in the first 50 ns beyond the new ramp
    let const.results[base+4] = 1e3*((vcl50 - vcl) - (vcl150 - vcl50)/2)
    let const.results[base+5] = 1e3*((vch50 - vch) - (vch150 - vch50)/2)
    let found = found + 1
  end
  let index = index + 1
end
setplot const
if found = 3
  let cross_l_mv = results[6]
  let cross_h_mv = results[7]
  let delay_l_ns = results[8]
  let delay_h_ns = results[9]
  let kick_l_mv = results[10]
  let kick_h_mv = results[11]
  print cross_l_mv cross_h_mv delay_l_ns delay_h_ns kick_l_mv kick_h_mv
  let kick_l_162 = results[4]
  let kick_l_198 = results[16]
  let kick_h_162 = results[5]
  let kick_h_198 = results[17]
  print kick_l_162 kick_l_198 kick_h_162 kick_h_198
  let cross_l_supply_mv = abs(results[0]-results[12])
  let cross_h_supply_mv = abs(results[1]-results[13])
  let kick_l_supply_mv = abs(results[4]-results[16])
  let kick_h_supply_mv = abs(results[5]-results[17])
  print cross_l_supply_mv cross_h_supply_mv kick_l_supply_mv kick_h_supply_mv
else
  echo "comparator: a run gave no second OUT edge in 9 us"
end
.endc
.end
