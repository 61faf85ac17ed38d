Drawn core rate over the supply, from a fixed bench bias current

* The bias diodes sit on the core's own VDD, because every PMOS copy in the core takes its VSG
* from VDD. Their currents are ideal and do not move with the supply, so the rate change comes
* from the comparator and the steering alone.
vdd vdd 0 {vdd}
vrefsrc vref 0 {vref}

* bias diodes, as in the steering bench
xpba pb1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbb pbias pbias pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
ipbias pbias 0 0.8u
xpca pc1 pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb pc2 pcas pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc pc3 pcas pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd pcas pcas pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipcas pcas 0 0.15u

* thresholds from a bench divider with the divider cell's leg resistance
rtop vref vh 470k
rmid vh vl 470k
rbot vl 0 470k

xdut vdd 0 pbias pcas vc vl vh up upb leytherm_core

* integrator: six 200 fF units, as the integrator cell
xc0 vc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1 vc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2 vc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc3 vc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc4 vc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc5 vc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* UP drives the output buffer as in the macro, into the pad buffer's 50 fF
xbn1 mid up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 mid up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cpad out 0 50f

* VC starts mid-window; the first two periods are left to settle
.ic v(vc)=0.6
.tran 2n 32u
.control
set num_threads=1
save v(up) v(vc) v(vdd)
let supply = vector(3)
let supply[0] = 1.62
let supply[1] = 1.8
let supply[2] = 1.98
let rate = vector(3)
foreach index 0 1 2
  let vnow = const.supply[$index]
  alter vdd dc = $&vnow
  run
  wrdata core_supply_$index v(vc) v(up)
  let vhalf = 0.5*const.supply[$index]
  let t3 = -1
  let t9 = -1
  meas tran t3 when v(up)=$&vhalf rise=3
  meas tran t9 when v(up)=$&vhalf rise=9
  if t3 < 0 or t9 < 0
    echo "core_supply: UP edges 3 and 9 not found at VDD $&vnow"
    quit 1
  end
  let const.rate[$index] = 6/(t9 - t3)
end
setplot const
let f162_khz = rate[0]/1e3
let f180_khz = rate[1]/1e3
let f198_khz = rate[2]/1e3
let freq_change_pct = 100*(vecmax(rate) - vecmin(rate))/rate[1]
print f162_khz f180_khz f198_khz
print freq_change_pct
.endc
.end
