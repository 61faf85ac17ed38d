Leytherm start-up from all nodes at zero
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.param code=64 vstart=0 tramp=10u
.include benches/harness.spice
* PBIAS at zero with VDD up turns every PMOS source fully on: the reference run uses it
* to force the core into conduction. With VDD at zero too, it is the all-zero start.
.ic v(xleytherm.pbias)=0

.tran 20n 45u uic
.control
set num_threads=1
save v(out) v(vdd) v(xleytherm.rtop) v(xleytherm.rbot)

* ramp from zero
run
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
let vr_start = -1
let t1 = -1
let t3 = -1
let vr = v(xleytherm.rtop) - v(xleytherm.rbot)
meas tran vr_start find vr at=30u
meas tran t1 when v(out)=$&vhalf rise=1 from=30u
meas tran t3 when v(out)=$&vhalf rise=3 from=30u
* keep the ramp's results as variables: vectors stay behind in this run's plot
set start_vr = "$&vr_start"
set start_t1 = "$&t1"
set start_t3 = "$&t3"
set half = "$&vhalf"

* reference: supply steady from the start, core forced on
alter @vdd[pwl] = [ 0 $&vfull 1 $&vfull ]
run
let vhalf = $half
let vr_start = $start_vr
let t1 = $start_t1
let t3 = $start_t3
let vr_final = -1
let r1 = -1
let r3 = -1
let vr = v(xleytherm.rtop) - v(xleytherm.rbot)
meas tran vr_final find vr at=40u
meas tran r1 when v(out)=$&vhalf rise=1 from=30u
meas tran r3 when v(out)=$&vhalf rise=3 from=30u

if vr_start > 0 and vr_final > 0.01 and t1 > 0 and t3 > t1 and r3 > r1 and r1 > 0
  let settle_error_pct = 100*abs(vr_start/vr_final - 1)
  let out_rate_error_pct = 100*abs((r3-r1)/(t3-t1) - 1)
  print vr_start vr_final
  print settle_error_pct
  print out_rate_error_pct
else
  echo "startup: no conducting reference, or OUT did not toggle twice after 30 us"
end
.endc
.end
