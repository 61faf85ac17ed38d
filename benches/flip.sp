Leytherm flips over eight periods: VC at each edge, dump levels and core ripple
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the first two periods are left to settle
.ic v(xleytherm.vc)=0.6
.tran 5n 30u
.control
set num_threads=1
* PO and NO by their names in the extracted core
save v(xleytherm.up) v(vdd) v(xleytherm.vc) v(xleytherm.vl) v(xleytherm.vh) v(xleytherm.rtop) v(xleytherm.rbot)
+ v(xleytherm.xcore.xsteering_po) v(xleytherm.xcore.xsteering_no) v(xleytherm.xcore.vgl) v(xleytherm.xcore.vgh)
run
let vhalf = 0.5*v(vdd)[length(v(vdd))-1]
let vc = v(xleytherm.vc)
let po_error = v(xleytherm.xcore.xsteering_po) - vc
let no_error = v(xleytherm.xcore.xsteering_no) - vc
let edge_l = vc - v(xleytherm.vl)
let edge_h = vc - v(xleytherm.vh)
let flips = 6
let po_flip = vector(6)
let no_flip = vector(6)
let vc_l = vector(6)
let vc_h = vector(6)
foreach k 0 1 2 3 4 5
  let n = $k + 3
  meas tran tl when v(xleytherm.up)=$&vhalf rise=$&n
  meas tran th when v(xleytherm.up)=$&vhalf fall=$&n
  * the source returns to VC as UP rises, the sink as it falls: each node 5 ns before,
  * against VC at the flip
  let tlb = tl - 5n
  let thb = th - 5n
  meas tran po_before find v(xleytherm.xcore.xsteering_po) at=$&tlb
  meas tran no_before find v(xleytherm.xcore.xsteering_no) at=$&thb
  meas tran vc_at_l find vc at=$&tl
  meas tran vc_at_h find vc at=$&th
  meas tran el find edge_l at=$&tl
  meas tran eh find edge_h at=$&th
  let po_flip[$k] = po_before - vc_at_l
  let no_flip[$k] = no_before - vc_at_h
  let vc_l[$k] = el
  let vc_h[$k] = eh
end
meas tran t3 when v(xleytherm.up)=$&vhalf rise=3
meas tran t9 when v(xleytherm.up)=$&vhalf rise=9
let po_flip_mv = 1e3*vecmax(abs(po_flip))
let no_flip_mv = 1e3*vecmax(abs(no_flip))
let vc_edge_l_mv = 1e3*mean(vc_l)
let vc_edge_h_mv = 1e3*mean(vc_h)
let vc_edge_l_spread_mv = 1e3*(vecmax(vc_l) - vecmin(vc_l))
let vc_edge_h_spread_mv = 1e3*(vecmax(vc_h) - vecmin(vc_h))
print po_flip_mv no_flip_mv
print vc_edge_l_mv vc_edge_h_mv vc_edge_l_spread_mv vc_edge_h_spread_mv

* core current ripple and the replica nodes over the same six whole periods
let string = v(xleytherm.rtop) - v(xleytherm.rbot)
meas tran string_max max string from=$&t3 to=$&t9
meas tran string_min min string from=$&t3 to=$&t9
meas tran string_avg avg string from=$&t3 to=$&t9
meas tran vgl_pp pp v(xleytherm.xcore.vgl) from=$&t3 to=$&t9
meas tran vgh_pp pp v(xleytherm.xcore.vgh) from=$&t3 to=$&t9
let core_ripple_pct = 100*(string_max - string_min)/string_avg
let vgl_pp_mv = 1e3*vgl_pp
let vgh_pp_mv = 1e3*vgh_pp
print core_ripple_pct vgl_pp_mv vgh_pp_mv
.endc
.end
