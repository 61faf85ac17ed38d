Schmitt trigger on a current-driven ramp
.include cells/schmitt.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* pbias from a ptat bench current
xbiasa pbmid pbias vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbiasb pbias pbias pbmid vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
bbias pbias 0 i=0.8u*(temper+273.15)/300.15

* taps at the divider's source impedance
vl tapl 0 {vref/3}
rl tapl vl 178k
vh taph 0 {2*vref/3}
rh taph vh 178k

* integrator and steered ptat current
* The steering is a bench stimulus, so VC keeps the 2 pF source impedance that sets the kick.
xcap vcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
bsteer 0 vcap i=0.8u*(temper+273.15)/300.15*tanh((v(up)-v(upb))*4)
rsw vcap vc 100

xdut vdd 0 vc vl vh pbias up upb vgl vgl vgh vgh schmitt
cup up 0 30f
cupb upb 0 30f

.ic v(vcap)=0.6 v(vc)=0.6
.control
set num_threads=1
save v(vdd) v(vcap) v(up) v(vl) v(vh)
tran 0.2n 12u 0 0.5n

let vmid = 0.5*v(vdd)[0]
let nedge = 3
let cross_l = 0
let cross_h = 0
let delay_l = 0
let delay_h = 0
let kick_l = 0
let kick_h = 0
let k = 1
while k <= nedge
  * VL edge, delay from the ramp's own slope so that an early edge reads negative
  meas tran t_edge when v(up)=$&vmid rise=$&k td=2.5u
  meas tran v_tap find v(vl) at=$&t_edge
  meas tran v_edge find v(vcap) at=$&t_edge
  let t_m40 = t_edge - 40n
  let t_m20 = t_edge - 20n
  let t_p20 = t_edge + 20n
  let t_p40 = t_edge + 40n
  meas tran v_m40 find v(vcap) at=$&t_m40
  meas tran v_m20 find v(vcap) at=$&t_m20
  meas tran v_p20 find v(vcap) at=$&t_p20
  meas tran v_p40 find v(vcap) at=$&t_p40
  let cross_l = cross_l + v_edge - v_tap
  let delay_l = delay_l + 20n*(v_edge - v_tap)/(v_m20 - v_m40)
  let kick_l = kick_l + (2*v_p20 - v_p40) - (2*v_m20 - v_m40)

  * VH edge
  meas tran t_edge when v(up)=$&vmid fall=$&k td=2.5u
  meas tran v_tap find v(vh) at=$&t_edge
  meas tran v_edge find v(vcap) at=$&t_edge
  let t_m40 = t_edge - 40n
  let t_m20 = t_edge - 20n
  let t_p20 = t_edge + 20n
  let t_p40 = t_edge + 40n
  meas tran v_m40 find v(vcap) at=$&t_m40
  meas tran v_m20 find v(vcap) at=$&t_m20
  meas tran v_p20 find v(vcap) at=$&t_p20
  meas tran v_p40 find v(vcap) at=$&t_p40
  let cross_h = cross_h + v_edge - v_tap
  let delay_h = delay_h + 20n*(v_edge - v_tap)/(v_m20 - v_m40)
  let kick_h = kick_h + (2*v_p20 - v_p40) - (2*v_m20 - v_m40)
  let k = k + 1
end

let cross_l_mv = 1e3*cross_l/nedge
let cross_h_mv = 1e3*cross_h/nedge
let delay_l_ns = 1e9*delay_l/nedge
let delay_h_ns = 1e9*delay_h/nedge
let kick_l_mv = 1e3*kick_l/nedge
let kick_h_mv = 1e3*kick_h/nedge
let kick_mv = max(abs(kick_l_mv), abs(kick_h_mv))
print cross_l_mv cross_h_mv delay_l_ns delay_h_ns kick_l_mv kick_h_mv kick_mv
.endc
.end
