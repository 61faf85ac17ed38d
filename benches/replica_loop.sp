Comparator loops broken by Tian's method: each threshold's replica loop and its second loop
.include cells/divider.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 100
cref vref 0 1n
xdiv vref vh vl 0 divider

* core bias from a PTAT bench current
xpba pb1 pbias vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbb pbias pbias pb1 vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
bpbias pbias 0 i=0.8u*(temper+273.15)/300.15
xpca pc1 pcas vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb pc2 pcas pc1 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc pc3 pcas pc2 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd pcas pcas pc3 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpcas pcas 0 i=0.15u*(temper+273.15)/300.15

* VC mid-window through the integrator's own impedance
vc vcs 0 0.6
rc vcs vc 100

* probes between each loop's drive side and its sense side
vprobe_vgl vgld vgl dc 0 ac 0
iprobe_vgl 0 vgl dc 0 ac 0
vprobe_rl rld rl dc 0 ac 0
iprobe_rl 0 rl dc 0 ac 0
vprobe_vgh vghd vgh dc 0 ac 0
iprobe_vgh 0 vgh dc 0 ac 0
vprobe_rh rhd rh dc 0 ac 0
iprobe_rh 0 rh dc 0 ac 0

xbias vdd 0 pbias pcas ibl ibh comparator_bias
xlow vdd 0 vc vl ibl setl vgld vgl rld rl threshold_low
xhigh vdd 0 vc vh ibh reseth vghd vgh rhd rh threshold_high
xlatch vdd 0 setl reseth up upb sr_latch
cup up 0 6f
cupb upb 0 4f

.control
set num_threads=1

* loop at vgl: voltage injection, then current injection
alter @vprobe_vgl[acmag] = 1
ac dec 40 100 10g
let vb = v(vgl)
alter @vprobe_vgl[acmag] = 0
alter @iprobe_vgl[acmag] = 1
ac dec 40 100 10g
let ic = i(vprobe_vgl)
alter @iprobe_vgl[acmag] = 0
let tv = -(ac1.vb + 1)/ac1.vb
let ti = -ic/(1 + ic)
* Middlebrook's combination of both injections, positive for negative feedback
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let dc_gain_vgl = magnitude[0]
meas ac ugf when magnitude=1 fall=1
meas ac phase_at_ugf find phase when magnitude=1 fall=1
let ugf_vgl_mhz = ugf/1e6
let phase_margin_vgl_deg = 180 + phase_at_ugf
let phase_margin_deg = phase_margin_vgl_deg
print dc_gain_vgl ugf_vgl_mhz phase_margin_vgl_deg
print phase_margin_deg

* loop at rl: voltage injection, then current injection
alter @vprobe_rl[acmag] = 1
ac dec 40 100 10g
let vb = v(rl)
alter @vprobe_rl[acmag] = 0
alter @iprobe_rl[acmag] = 1
ac dec 40 100 10g
let ic = i(vprobe_rl)
alter @iprobe_rl[acmag] = 0
let tv = -(ac3.vb + 1)/ac3.vb
let ti = -ic/(1 + ic)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let dc_gain_rl = magnitude[0]
meas ac ugf when magnitude=1 fall=1
meas ac phase_at_ugf find phase when magnitude=1 fall=1
let ugf_rl_mhz = ugf/1e6
let phase_margin_rl_deg = 180 + phase_at_ugf
let phase_margin_deg = phase_margin_rl_deg
print dc_gain_rl ugf_rl_mhz phase_margin_rl_deg
print phase_margin_deg

* loop at vgh: voltage injection, then current injection
alter @vprobe_vgh[acmag] = 1
ac dec 40 100 10g
let vb = v(vgh)
alter @vprobe_vgh[acmag] = 0
alter @iprobe_vgh[acmag] = 1
ac dec 40 100 10g
let ic = i(vprobe_vgh)
alter @iprobe_vgh[acmag] = 0
let tv = -(ac5.vb + 1)/ac5.vb
let ti = -ic/(1 + ic)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let dc_gain_vgh = magnitude[0]
meas ac ugf when magnitude=1 fall=1
meas ac phase_at_ugf find phase when magnitude=1 fall=1
let ugf_vgh_mhz = ugf/1e6
let phase_margin_vgh_deg = 180 + phase_at_ugf
let phase_margin_deg = phase_margin_vgh_deg
print dc_gain_vgh ugf_vgh_mhz phase_margin_vgh_deg
print phase_margin_deg

* loop at rh: voltage injection, then current injection
alter @vprobe_rh[acmag] = 1
ac dec 40 100 10g
let vb = v(rh)
alter @vprobe_rh[acmag] = 0
alter @iprobe_rh[acmag] = 1
ac dec 40 100 10g
let ic = i(vprobe_rh)
alter @iprobe_rh[acmag] = 0
let tv = -(ac7.vb + 1)/ac7.vb
let ti = -ic/(1 + ic)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let dc_gain_rh = magnitude[0]
meas ac ugf when magnitude=1 fall=1
meas ac phase_at_ugf find phase when magnitude=1 fall=1
let ugf_rh_mhz = ugf/1e6
let phase_margin_rh_deg = 180 + phase_at_ugf
let phase_margin_deg = phase_margin_rh_deg
print dc_gain_rh ugf_rh_mhz phase_margin_rh_deg
print phase_margin_deg

.endc
.end
