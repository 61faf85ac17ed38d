Leytherm untrimmed rate at the nominal trim code, one mismatch sample
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the latch settles either way within the first half period
.ic v(xleytherm.vc)=0.6
.tran 10n 9u
.control
set num_threads=1
save v(out) v(vdd)
run
let t1 = -1
let t3 = -1
let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
meas tran t1 when v(out)=$&vhalf rise=1
meas tran t3 when v(out)=$&vhalf rise=3
if t1 > 0 and t3 > t1
  let freq_khz = 2/(t3-t1)/1e3
  print freq_khz
else
  echo "untrimmed: fewer than three OUT edges in 9 us"
end
.endc
.end
