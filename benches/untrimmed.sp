Leytherm untrimmed rate at the nominal trim code, one mismatch sample
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* Straight to gmin stepping: on some samples the first plain Newton step takes a res_xhigh_po
* body out of its range, which ngspice reports as an error before it finds the same point
.options noopiter

* VC starts mid-window; the first period is left to settle
.ic v(xleytherm.vc)=0.6
.tran 5n 15u
.control
set num_threads=1
save v(out) v(vdd)
run
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
meas tran t2 when v(out)=$&vhalf rise=2
meas tran t6 when v(out)=$&vhalf rise=6
let freq_khz = 4/(t6-t2)/1e3
print freq_khz
.endc
.end
