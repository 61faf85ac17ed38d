Steering and integrator around a bench comparator: dump levels at each flip
.include cells/steering.spice
.include cells/integrator.spice
.include cells/divider.spice

vdd vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 100
cref vref 0 1n
xdiv vref vh vl 0 divider

* core bias from a PTAT bench current: a unit diode for PBIAS, the core's stacked diode for PCAS
xpba pb1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbb pbias pbias pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
bpbias pbias 0 i=0.8u*(temper+273.15)/300.15
xpca pc1 pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb pc2 pcas pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc pc3 pcas pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd pcas pcas pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpcas pcas 0 i=0.15u*(temper+273.15)/300.15

xdut vdd 0 pbias pcas up upb vc vl vh steering
xint vc 0 integrator
cvc vc 0 25f

* Phase from a bench pulse at the nominal half period of the run's temperature, through two
* kit inverters for real edges. VC swings about VL to VH when source and sink carry the unit.
bphase ph 0 v={vdd}*0.5*(1-tanh(200*sin(pi*time*(temper+273.15)/300.15/1u)))
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bench_inv
xi1 ph upb vdd 0 bench_inv
xi2 upb up vdd 0 bench_inv

.ic v(vc)=0.8
.tran 5n 12u
.control
set num_threads=1
save v(vc) v(up) v(vl) v(vh) v(xdut.po) v(xdut.no) v(xdut.dumpp) v(xdut.dumpn)
run
let vhalf = 0.5*v(up)[length(v(up))-1]
let dump_l = v(xdut.dumpp) - v(vl)
let dump_h = v(xdut.dumpn) - v(vh)
let worst_l = 0
let worst_h = 0
let k = 2
while k <= 5
  * each dump against its tap 10 ns before its current returns to VC
  let tl = -1
  let th = -1
  meas tran tl when v(up)=$&vhalf rise=$&k
  meas tran th when v(up)=$&vhalf fall=$&k
  if tl < 0 or th < 0
    echo "steering: phase edge $&k not found"
    quit 1
  end
  let tlb = tl - 10n
  let thb = th - 10n
  meas tran dl find dump_l at=$&tlb
  meas tran dh find dump_h at=$&thb
  if abs(dl) > abs(worst_l)
    let worst_l = dl
  end
  if abs(dh) > abs(worst_h)
    let worst_h = dh
  end
  let k = k + 1
end
let dump_low_mv = 1e3*worst_l
let dump_high_mv = 1e3*worst_h

* source against sink from the VC slopes mid-window in the third period
meas tran tu1 when v(vc)=0.5 rise=3
meas tran tu2 when v(vc)=0.7 rise=3
meas tran td1 when v(vc)=0.7 fall=3
meas tran td2 when v(vc)=0.5 fall=3
let source_sink_pct = 100*((td2-td1)/(tu2-tu1) - 1)
print dump_low_mv dump_high_mv source_sink_pct
.endc
.end
