Leytherm power from VDD and VREF over whole periods
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the latch settles either way within the first half period
.ic v(xleytherm.vc)=0.6
.tran 10n 16u
.control
set num_threads=1
save v(out) v(vdd) v(vrefs) vdd#branch vrefsrc#branch
run
let t1 = -1
let t5 = -1
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
meas tran t1 when v(out)=$&vhalf rise=1
meas tran t5 when v(out)=$&vhalf rise=5
if t1 > 0 and t5 > t1
  meas tran ivdd avg vdd#branch from=$&t1 to=$&t5
  meas tran iref avg vrefsrc#branch from=$&t1 to=$&t5
  let vdd_uw = -ivdd*vfull*1e6
  let vref_uw = -iref*v(vrefs)[length(v(vrefs))-1]*1e6
  let total_uw = vdd_uw + vref_uw
  print vdd_uw vref_uw
  print total_uw
else
  echo "power: fewer than five OUT edges in 16 us"
end
.endc
.end
