Leytherm comparator DC crossings at the run's supply, for the mismatch samples
.include cells/divider.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 100
cref vref 0 1n
xdiv vref vh vl 0 divider

* core bias from a PTAT bench current, on its own supply so vdd carries the comparator alone
xpba pb1 pbias vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbb pbias pbias pb1 vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
bpbias pbias 0 i=0.8u*(temper+273.15)/300.15
xpca pc1 pcas vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb pc2 pcas pc1 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc pc3 pcas pc2 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd pcas pcas pc3 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpcas pcas 0 i=0.15u*(temper+273.15)/300.15

* VC at 0.85 V, moved by vofs for the sweeps
vramp ramp 0 dc 0.85
vofs vc ramp dc 0

* the comparator as schmitt wires it, with each loop closed
xbias vdd 0 pbias pcas ibl ibh comparator_bias
xlow vdd 0 vc vl ibl setl vgl vgl rl rl threshold_low
xhigh vdd 0 vc vh ibh reseth vgh vgh rh rh threshold_high
xlatch vdd 0 setl reseth up upb sr_latch

* steering switch gates and the output buffer on the phase, as in the macro
cup up 0 6f
cupb upb 0 4f

.control
set num_threads=1
op
let vr = v(vdd)
set vrun = "$&vr"

* the VC at which each decision crosses half the supply, found on a 2 mV sweep and read
* again on a 0.05 mV one around it
dc vofs -0.5 -0.4 2m
let vmid = 0.5*$vrun
meas dc xl when v(setl)=$&vmid fall=1
let xa = xl - 2m
let xb = xl + 2m
dc vofs $&xa $&xb 0.05m
let vmid = 0.5*$vrun
meas dc xl when v(setl)=$&vmid fall=1
let cross_l_mv = 1e3*(xl + 0.85 - v(vl)[0])
print cross_l_mv
dc vofs -0.1 0 2m
let vmid = 0.5*$vrun
meas dc xh when v(reseth)=$&vmid rise=1
let xa = xh - 2m
let xb = xh + 2m
dc vofs $&xa $&xb 0.05m
let vmid = 0.5*$vrun
meas dc xh when v(reseth)=$&vmid rise=1
let cross_h_mv = 1e3*(xh + 0.85 - v(vh)[0])
print cross_h_mv
.endc
.end
