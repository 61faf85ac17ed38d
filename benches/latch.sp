Leytherm phase latch: the steering phases break before they make
.include cells/sr_latch.spice
.include cells/out_buffer.spice

vdd vdd 0 {vdd}

* SET, then RESET, each from a step through two kit inverters as the thresholds' output
* inverters give them; RESET first so the latch starts in a known state
bsetstep sets 0 v=v(vdd)*((time > 10n) && (time < 20n) ? 1 : 0)
bresetstep resets 0 v=v(vdd)*(((time < 2n) || ((time > 40n) && (time < 50n))) ? 1 : 0)
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inv
xs1 sets setb vdd 0 bench_inv
xs2 setb set vdd 0 bench_inv
xr1 resets resetb vdd 0 bench_inv
xr2 resetb reset vdd 0 bench_inv

xdut vdd 0 set reset up upb sr_latch

* loads as in the macro: the output buffer into the pad and two steering switch gates on
* each phase, with the top-level wire estimates
xbuf up out vdd 0 out_buffer
cpad out 0 50f
vlow low 0 0.4
vhigh high 0 0.8
xspc low up low 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnd high up high 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspd low upb low 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnc high upb high 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwup up 0 8f
cwupb upb 0 8f

.tran 1p 60n
.control
set num_threads=1
save v(up) v(upb) v(vdd)
let gaps = vector(6)
op
let run_supply = v(vdd)
set vrun = "$&run_supply"

* gap from the falling phase's mid-rail crossing to the rising one's: at the VL decision
* (SET) UPB falls and UP rises, at the VH decision (RESET) UP falls and UPB rises
foreach case 0 1 2
  set vnow = $vrun
  if $case = 1
    set vnow = 1.62
  end
  if $case = 2
    set vnow = 1.98
  end
  alter vdd dc = $vnow
  run
  let vmid = 0.5*$vnow
  meas tran up_rise when v(up)=$&vmid rise=1 td=5n
  meas tran upb_fall when v(upb)=$&vmid fall=1 td=5n
  meas tran up_fall when v(up)=$&vmid fall=1 td=35n
  meas tran upb_rise when v(upb)=$&vmid rise=1 td=35n
  let const.gaps[2*$case] = 1e12*(up_rise - upb_fall)
  let const.gaps[2*$case+1] = 1e12*(upb_rise - up_fall)
end
setplot const
let gap_set_ps = gaps[0]
let gap_reset_ps = gaps[1]
let phase_gap_ps = vecmin(gaps)
print gaps
print gap_set_ps gap_reset_ps phase_gap_ps
.endc
.end
