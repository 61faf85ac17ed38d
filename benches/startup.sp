Leytherm start-up from all nodes at zero
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=0 tramp=10u
.include benches/harness.spice

* VC at zero from the start in both runs: with uic it is the all-zero start, and in the
* reference run it pins the latch while the operating point is solved.
.ic v(xleytherm.vc)=0
.tran 10n 45u uic
.control
set num_threads=1
save v(out) v(vdd) v(xleytherm.rtop) v(xleytherm.rbot) v(xleytherm.rsense) v(xleytherm.xptat.e1)

* ramp from zero: core current and OUT period over the first four whole periods after 30 us;
* a 10 ns step, as a 20 ns one scatters single periods by about 1%
run
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
let string = v(xleytherm.rtop) - v(xleytherm.rbot)
meas tran t1 when v(out)=$&vhalf rise=1 from=30u
meas tran t5 when v(out)=$&vhalf rise=5 from=30u
meas tran start_avg avg string from=$&t1 to=$&t5
let start_period = (t5 - t1)/4
set start_avg = "$&start_avg"
set start_period = "$&start_period"
set half = "$&vhalf"
set full = "$&vfull"

* reference: supply steady, operating point solved with VC held at zero and checked, then
* the same average over four whole periods after the first two
alter @vdd[pwl] = [ 0 $full 1 $full ]
tran 10n 24u
let string = v(xleytherm.rtop) - v(xleytherm.rbot)
let op_string = string[0]
let op_amp_error = v(xleytherm.rsense)[0] - v(xleytherm.xptat.e1)[0]
if op_string < 0.005 or abs(op_amp_error) > 1e-3
  echo "startup: the reference operating point is off: string $&op_string V, amplifier error $&op_amp_error V"
  quit 1
end
meas tran r1 when v(out)=$half rise=3
meas tran r7 when v(out)=$half rise=7
meas tran final_avg avg string from=$&r1 to=$&r7
let final_period = (r7 - r1)/4
let settle_error_pct = 100*abs($start_avg/final_avg - 1)
let out_rate_error_pct = 100*abs(final_period/$start_period - 1)
let op_string_mv = 1e3*op_string
print op_string_mv
print settle_error_pct out_rate_error_pct
.endc
.end
