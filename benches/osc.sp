Leytherm output rate at the nominal trim code
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the latch settles either way within the first half period
.ic v(xleytherm.vc)=0.6
.tran 10n 16u
.control
set num_threads=1
save v(out) v(tk) v(vdd)
run
let t1 = -1
let t5 = -1
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
meas tran t1 when v(out)=$&vhalf rise=1
meas tran t5 when v(out)=$&vhalf rise=5
if t1 > 0 and t5 > t1
  let freq_khz = 4/(t5-t1)/1e3
  let ptat_ratio = freq_khz/(500*v(tk)[0]/300.15)
  print freq_khz
  print ptat_ratio
else
  echo "osc: fewer than five OUT edges in 16 us"
end
.endc
.end
