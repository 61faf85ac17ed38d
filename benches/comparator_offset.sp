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

* VC from one source whose corners the control block sets
vramp vc 0 pwl(0 0.85 1u 0.85)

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

* VC ramped slowly through each tap from the side it comes from in use, first over 60 mV
* at 2 mV/us, then over 8 mV at 0.1 mV/us and 0.6 mV at 0.005 mV/us around it
let v0 = 0.43
let v1 = 0.37
alter @vramp[pwl] = [ 0 $&v0 2u $&v0 32u $&v1 ]
tran 20n 32u 0 100n
let vmid = 0.5*$vrun
meas tran tx when v(setl)=$&vmid rise=1
meas tran xl find v(vc) at=$&tx
let v0 = xl + 4m
let v1 = xl - 4m
alter @vramp[pwl] = [ 0 $&v0 2u $&v0 82u $&v1 ]
tran 50n 82u 0 200n
let vmid = 0.5*$vrun
meas tran tx when v(setl)=$&vmid rise=1
meas tran xl find v(vc) at=$&tx
let v0 = xl + 0.3m
let v1 = xl - 0.3m
alter @vramp[pwl] = [ 0 $&v0 2u $&v0 122u $&v1 ]
tran 50n 122u 0 200n
let vmid = 0.5*$vrun
meas tran tx when v(setl)=$&vmid rise=1
meas tran xl find v(vc) at=$&tx
meas tran vlt find v(vl) at=$&tx
let cross_l_mv = 1e3*(xl - vlt)
print cross_l_mv

let v0 = 0.77
let v1 = 0.83
alter @vramp[pwl] = [ 0 $&v0 2u $&v0 32u $&v1 ]
tran 20n 32u 0 100n
let vmid = 0.5*$vrun
meas tran tx when v(reseth)=$&vmid rise=1
meas tran xh find v(vc) at=$&tx
let v0 = xh - 4m
let v1 = xh + 4m
alter @vramp[pwl] = [ 0 $&v0 2u $&v0 82u $&v1 ]
tran 50n 82u 0 200n
let vmid = 0.5*$vrun
meas tran tx when v(reseth)=$&vmid rise=1
meas tran xh find v(vc) at=$&tx
let v0 = xh - 0.3m
let v1 = xh + 0.3m
alter @vramp[pwl] = [ 0 $&v0 2u $&v0 122u $&v1 ]
tran 50n 122u 0 200n
let vmid = 0.5*$vrun
meas tran tx when v(reseth)=$&vmid rise=1
meas tran xh find v(vc) at=$&tx
meas tran vht find v(vh) at=$&tx
let cross_h_mv = 1e3*(xh - vht)
print cross_h_mv
.endc
.end
