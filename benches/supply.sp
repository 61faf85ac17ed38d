Leytherm rate over the supply range
.include cells/leytherm.spice
.include cells/leytherm_core.spice
.param code=64 vstart=1 tramp=1n
.include benches/harness.spice

* VC starts mid-window; the latch settles either way within the first half period
.ic v(xleytherm.vc)=0.6
.tran 10n 16u
.control
set num_threads=1
save v(out)
let supply = vector(3)
let supply[0] = 1.62
let supply[1] = 1.8
let supply[2] = 1.98
let freq = 0*vector(3)
let index = 0
while index < 3
  let vnow = const.supply[index]
  alter @vdd[pwl] = [ 0 $&vnow 1 $&vnow ]
  run
  let t1 = -1
  let t5 = -1
  let vhalf = 0.5*vnow
  meas tran t1 when v(out)=$&vhalf rise=1
  meas tran t5 when v(out)=$&vhalf rise=5
  if t1 > 0 and t5 > t1
    let const.freq[index] = 4/(t5-t1)
  end
  let index = index + 1
end
setplot const
if vecmin(freq) > 0
  let f162_khz = freq[0]/1e3
  let f180_khz = freq[1]/1e3
  let f198_khz = freq[2]/1e3
  let freq_change_pct = 100*(vecmax(freq)-vecmin(freq))/freq[1]
  print f162_khz f180_khz f198_khz
  print freq_change_pct
else
  echo "supply: a run gave fewer than five OUT edges in 16 us"
end
.endc
.end
