Leytherm output rate at the nominal trim code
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
save v(out) v(tk) v(vdd) v(xleytherm.rtop) v(xleytherm.rbot) v(xleytherm.up) v(xleytherm.vc)
+ v(xleytherm.vl) v(xleytherm.vh)
run
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
meas tran t2 when v(out)=$&vhalf rise=2
meas tran t3 when v(out)=$&vhalf rise=3
meas tran t4 when v(out)=$&vhalf rise=4
meas tran t5 when v(out)=$&vhalf rise=5
meas tran t6 when v(out)=$&vhalf rise=6
let periods = vector(4)
let periods[0] = t3 - t2
let periods[1] = t4 - t3
let periods[2] = t5 - t4
let periods[3] = t6 - t5
let freq_khz = 4/(t6-t2)/1e3
let ptat_ratio = freq_khz/(500*v(tk)[0]/300.15)
let period_spread_pct = 100*(vecmax(periods) - vecmin(periods))/mean(periods)
print freq_khz ptat_ratio period_spread_pct

* core current ripple over the last two whole periods, from the voltage across the whole
* string; the earlier ones still carry the core loop's settling from the operating point
let string = v(xleytherm.rtop) - v(xleytherm.rbot)
meas tran string_max max string from=$&t4 to=$&t6
meas tran string_min min string from=$&t4 to=$&t6
meas tran string_avg avg string from=$&t4 to=$&t6
let core_ripple_pct = 100*(string_max - string_min)/string_avg
print core_ripple_pct

* comparator lags in the macro: from VC crossing its tap to the UP edge that answers it
* (UP rises on the VL decision and falls on the VH one), mean of periods 4 and 5
let lags_l = vector(2)
let lags_h = vector(2)
foreach k 0 1
  let n = $k + 4
  meas tran tcl when v(xleytherm.vc)=v(xleytherm.vl) fall=$&n
  meas tran tul when v(xleytherm.up)=$&vhalf rise=1 td=$&tcl
  meas tran tch when v(xleytherm.vc)=v(xleytherm.vh) rise=$&n
  meas tran tuh when v(xleytherm.up)=$&vhalf fall=1 td=$&tch
  let lags_l[$k] = tul - tcl
  let lags_h[$k] = tuh - tch
end
let lag_l_ns = 1e9*mean(lags_l)
let lag_h_ns = 1e9*mean(lags_h)
let lag_sum_ns = lag_l_ns + lag_h_ns
print lag_l_ns lag_h_ns lag_sum_ns
.endc
.end
