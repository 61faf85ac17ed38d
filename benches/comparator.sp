Leytherm comparator: DC crossings, lag on the real ramp, charge drawn from VC, over the supply
.include cells/divider.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 100
cref vref 0 1n
xdiv vref vh vl 0 divider

* core bias from a PTAT bench current, on its own supply so vdd carries the comparator alone
xpba pb1 pbias vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbb pbias pbias pb1 vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
bpbias pbias 0 i=0.8u*(temper+273.15)/300.15
xpca pc1 pcas vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb pc2 pcas pc1 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc pc3 pcas pc2 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd pcas pcas pc3 vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpcas pcas 0 i=0.15u*(temper+273.15)/300.15

* VC from one source whose corners the control block sets: slow ramps through each tap for
* the DC crossings, then a triangle between 0.35 and 0.85 V at the slope of the nominal part
* at each temperature (0.4 V/us at 27 C, PTAT). Each threshold takes VC through its own
* ammeter, so the charge it draws can be read.
vramp vc 0 pwl(0 0.85 1.25u 0.35 2.5u 0.85 3.75u 0.35 5u 0.85 6.25u 0.35)
vqlow vc vcl dc 0
vqhigh vc vch dc 0

* the comparator as schmitt wires it, with each loop closed
xbias vdd 0 pbias pcas ibl ibh comparator_bias
xlow vdd 0 vcl vl ibl setl vgl vgl rl rl threshold_low
xhigh vdd 0 vch vh ibh reseth vgh vgh rh rh threshold_high
xlatch vdd 0 setl reseth up upb sr_latch

* steering switch gates and the output buffer on the phase, as in the macro
cup up 0 6f
cupb upb 0 4f

* absolute temperature as a node, read by the control block
btk tk 0 v=temper+273.15

.control
set num_threads=1
let results = 0*vector(32)
op
let vr = v(vdd)
let tr = v(tk) - 273.15
set vrun = "$&vr"
set trun = "$&tr"

* Four cases: the run's supply, 1.62 V and 1.98 V at the run's temperature, and the run's
* supply at 27 C. Each takes its DC crossings, then the lag and charge on the ramp.
foreach case 0 1 2 3
  set vnow = $vrun
  set tnow = $trun
  if $case = 1
    set vnow = 1.62
  end
  if $case = 2
    set vnow = 1.98
  end
  if $case = 3
    set tnow = 27
  end
  alter vdd dc = $vnow
  alter vddb dc = $vnow
  option temp = $tnow

  * DC crossing: VC ramped slowly through each tap from the side it comes from in use,
  * first over 60 mV at 2 mV/us, then over 8 mV at 0.1 mV/us and 0.6 mV at 0.005 mV/us around it
  let vmid = 0.5*$vnow
  let v0 = 0.43
  let v1 = 0.37
  alter @vramp[pwl] = [ 0 $&v0 2u $&v0 32u $&v1 ]
  tran 20n 32u 0 100n
  let vmid = 0.5*$vnow
  meas tran tx when v(setl)=$&vmid rise=1
  meas tran xl find v(vc) at=$&tx
  let v0 = xl + 4m
  let v1 = xl - 4m
  alter @vramp[pwl] = [ 0 $&v0 2u $&v0 82u $&v1 ]
  tran 50n 82u 0 200n
  let vmid = 0.5*$vnow
  meas tran tx when v(setl)=$&vmid rise=1
  meas tran xl find v(vc) at=$&tx
  let v0 = xl + 0.3m
  let v1 = xl - 0.3m
  alter @vramp[pwl] = [ 0 $&v0 2u $&v0 122u $&v1 ]
  tran 50n 122u 0 200n
  let vmid = 0.5*$vnow
  meas tran tx when v(setl)=$&vmid rise=1
  meas tran xl find v(vc) at=$&tx
  meas tran vlt find v(vl) at=$&tx
  let const.results[8*$case] = 1e3*(xl - vlt)
  set vlcross = "$&xl"
  let v0 = 0.77
  let v1 = 0.83
  alter @vramp[pwl] = [ 0 $&v0 2u $&v0 32u $&v1 ]
  tran 20n 32u 0 100n
  let vmid = 0.5*$vnow
  meas tran tx when v(reseth)=$&vmid rise=1
  meas tran xh find v(vc) at=$&tx
  let v0 = xh - 4m
  let v1 = xh + 4m
  alter @vramp[pwl] = [ 0 $&v0 2u $&v0 82u $&v1 ]
  tran 50n 82u 0 200n
  let vmid = 0.5*$vnow
  meas tran tx when v(reseth)=$&vmid rise=1
  meas tran xh find v(vc) at=$&tx
  let v0 = xh - 0.3m
  let v1 = xh + 0.3m
  alter @vramp[pwl] = [ 0 $&v0 2u $&v0 122u $&v1 ]
  tran 50n 122u 0 200n
  let vmid = 0.5*$vnow
  meas tran tx when v(reseth)=$&vmid rise=1
  meas tran xh find v(vc) at=$&tx
  meas tran vht find v(vh) at=$&tx
  let const.results[8*$case+1] = 1e3*(xh - vht)
  set vhcross = "$&xh"

  * ramp from the top: lag on the second falling and rising passes, charge over the first rise and fall
  let cycle = 1/(0.4e6*($tnow+273.15)/300.15)
  let t1 = 0.5*cycle
  let t2 = cycle
  let t3 = 1.5*cycle
  let t4 = 2*cycle
  let t5 = 2.5*cycle
  alter @vramp[pwl] = [ 0 0.85 $&t1 0.35 $&t2 0.85 $&t3 0.35 $&t4 0.85 $&t5 0.35 ]
  let tstop = 2.15*cycle
  tran 0.2n $&tstop 0 1n
  let vmid = 0.5*$vnow
  let vlt = v(vl)[0]
  let vht = v(vh)[0]
  meas tran tl when v(setl)=$&vmid rise=2
  meas tran tlv when v(vc)=$vlcross fall=2
  meas tran th when v(reseth)=$&vmid rise=2
  meas tran thv when v(vc)=$vhcross rise=2
  meas tran ta when v(vc)=$&vlt rise=1
  meas tran tb when v(vc)=$&vht rise=1
  meas tran tc when v(vc)=$&vlt fall=2
  meas tran qlu integ i(vqlow) from=$&ta to=$&tb
  meas tran qhu integ i(vqhigh) from=$&ta to=$&tb
  meas tran qld integ i(vqlow) from=$&tb to=$&tc
  meas tran qhd integ i(vqhigh) from=$&tb to=$&tc
  meas tran idd avg i(vdd) from=$&ta to=$&tc
  let const.results[8*$case+2] = 1e9*(tl - tlv)
  let const.results[8*$case+3] = 1e9*(th - thv)
  let const.results[8*$case+4] = 1e15*(qlu - qld)/2
  let const.results[8*$case+5] = 1e15*(qhu - qhd)/2
  let const.results[8*$case+6] = -1e6*idd
end
setplot const

let cross_l_mv = results[0]
let cross_h_mv = results[1]
let lag_l_ns = results[2]
let lag_h_ns = results[3]
let charge_l_fc = results[4]
let charge_h_fc = results[5]
let current_ua = results[6]
print cross_l_mv cross_h_mv lag_l_ns lag_h_ns charge_l_fc charge_h_fc current_ua

let cross_l_supply_mv = abs(results[16] - results[8])
let cross_h_supply_mv = abs(results[17] - results[9])
let lag_l_supply_ns = abs(results[18] - results[10])
let lag_h_supply_ns = abs(results[19] - results[11])
let lag_sum_supply_ns = abs(results[18] + results[19] - results[10] - results[11])
print cross_l_supply_mv cross_h_supply_mv lag_l_supply_ns lag_h_supply_ns lag_sum_supply_ns

let cross_l_27_mv = results[24]
let cross_h_27_mv = results[25]
let lag_l_27_ns = results[26]
let lag_h_27_ns = results[27]
let charge_l_27_fc = results[28]
let charge_h_27_fc = results[29]
print cross_l_27_mv cross_h_27_mv lag_l_27_ns lag_h_27_ns charge_l_27_fc charge_h_27_fc
.endc
.end
