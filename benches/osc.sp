Leytherm output rate at the nominal trim code
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.include cells/schmitt.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the first period is left to settle
.ic v(xleytherm.vc)=0.6
.tran 2n 22u
.control
set num_threads=1
save v(out) v(tk) v(vdd) v(xleytherm.rtop) v(xleytherm.rbot)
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
.endc
.end
