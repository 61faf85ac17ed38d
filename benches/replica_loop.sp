Replica bias loops broken at Vg by Tian's method
.include cells/schmitt.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* pbias from a ptat bench current
xbiasa pbmid pbias vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbiasb pbias pbias pbmid vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
bbias pbias 0 i=0.8u*(temper+273.15)/300.15

* taps at the divider's source impedance, VC mid-window
vl tapl 0 {vref/3}
rl tapl vl 178k
vh taph 0 {2*vref/3}
rh taph vh 178k
vc vcs 0 0.6
rc vcs vc 100

* probes between each replica drain and its gates
vprobe_l vgld vgl dc 0 ac 0
iprobe_l 0 vgl dc 0 ac 0
vprobe_h vghd vgh dc 0 ac 0
iprobe_h 0 vgh dc 0 ac 0

xdut vdd 0 vc vl vh pbias up upb vgld vgl vghd vgh schmitt
cup up 0 30f
cupb upb 0 30f

.control
set num_threads=1

* voltage then current injection, one loop at a time
alter @vprobe_l[acmag]=1
ac dec 40 100 10g
let vl_b = v(vgl)
alter @vprobe_l[acmag]=0
alter @iprobe_l[acmag]=1
ac dec 40 100 10g
let il_c = i(vprobe_l)
alter @iprobe_l[acmag]=0
alter @vprobe_h[acmag]=1
ac dec 40 100 10g
let vh_b = v(vgh)
alter @vprobe_h[acmag]=0
alter @iprobe_h[acmag]=1
ac dec 40 100 10g
let ih_c = i(vprobe_h)

* Middlebrook's combination of the two injections, positive for negative feedback
let tv_l = -(ac1.vl_b + 1)/ac1.vl_b
let ti_l = -ac2.il_c/(1 + ac2.il_c)
let loop_l = (tv_l*ti_l - 1)/(tv_l + ti_l + 2)
let tv_h = -(ac3.vh_b + 1)/ac3.vh_b
let ti_h = -ac4.ih_c/(1 + ac4.ih_c)
let loop_h = (tv_h*ti_h - 1)/(tv_h + ti_h + 2)
let mag_l = mag(loop_l)
let mag_h = mag(loop_h)
let phase_l = 180/pi*cph(loop_l)
let phase_h = 180/pi*cph(loop_h)
let dc_gain_l = mag_l[0]
let dc_gain_h = mag_h[0]
print dc_gain_l dc_gain_h

meas ac ugf_l when mag_l=1 fall=1
meas ac phase_at_ugf_l find phase_l when mag_l=1 fall=1
meas ac ugf_h when mag_h=1 fall=1
meas ac phase_at_ugf_h find phase_h when mag_h=1 fall=1
let ugf_l_mhz = ugf_l/1e6
let ugf_h_mhz = ugf_h/1e6
let phase_margin_deg = 180 + phase_at_ugf_l
print ugf_l_mhz phase_margin_deg
let phase_margin_deg = 180 + phase_at_ugf_h
print ugf_h_mhz phase_margin_deg
.endc
.end
