Schmitt trigger DC thresholds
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
vc vc 0 0.6

xdut vdd 0 vc vl vh pbias up upb vgl vgl vgh vgh schmitt
cup up 0 30f
cupb upb 0 30f

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
print idd_ua

dc vc 0.2 1.0 0.5m
* main outputs against their own Vg
let dl = v(xdut.outl) - v(vgl)
let dh = v(xdut.outh) - v(vgh)
meas dc vcross_l when dl=0
meas dc vcross_h when dh=0
let dc_error_l_mv = (vcross_l - v(vl)[0])*1000
let dc_error_h_mv = (vcross_h - v(vh)[0])*1000
print dc_error_l_mv dc_error_h_mv
.endc
.end
