Leytherm power from VDD and VREF over whole periods
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the first period is left to settle
.ic v(xleytherm.vc)=0.6
.tran 5n 20u
.control
set num_threads=1
save v(out) v(vdd) v(vrefs) vdd#branch vrefsrc#branch
run
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
meas tran t2 when v(out)=$&vhalf rise=2
meas tran t6 when v(out)=$&vhalf rise=6
meas tran ivdd avg vdd#branch from=$&t2 to=$&t6
meas tran iref avg vrefsrc#branch from=$&t2 to=$&t6
let vdd_uw = -ivdd*vfull*1e6
let vref_uw = -iref*v(vrefs)[length(v(vrefs))-1]*1e6
let total_uw = vdd_uw + vref_uw
print vdd_uw vref_uw
print total_uw
.endc
.end
