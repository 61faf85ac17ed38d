* VH threshold: threshold-compensated inverter on a regulated PMOS rail
.subckt threshold_high VDD VSS VC VTAP IB OUT VGD VG VPD VP

* bias from IB
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ unit, long against Vt spread
XNR1 cr1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ unit copy
XNC1 pd1 VTAP cr1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ cascode on the tap, keeps the copy off VDD
XPD1 pd1 pd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ VDD-side unit for the late stages
XNR2 cr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ unit copy
XNC2 pdl VTAP cr2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ cascode on the tap
XPDL pdl pdl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58           $ lvt, saturates at 0.1 V for the reference

* rail setpoint: tap plus an M1 copy plus a PTAT margin for M5
XPR vpref pdl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58          $ long, so VPREF stays off VDD
XRD vpref xr VSS sky130_fd_pr__res_xhigh_po w=0.35 l=103                                               $ about 0.19 V at 27 C, the VSD of M5
XM9 x9 VTAP xr vpref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ one M1 finger at its current density, well lifted as M1's
XD9 x9 x9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ gives M9 the VSD of M1

* rail amplifier
XNT0 rt IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ tail, two units
XNT1 rt IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ unit
XRA ra VP rt VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ rail input, diode side
XRB pg vpref rt VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ setpoint input
XLA ra ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ mirror, lvt for headroom at 1.62 V
XLB pg ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ mirror output drives the pass gate
XMP VPD pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58            $ pass device, 0.1 V of drop at ss -40 C
XCC pg VPD sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                         $ Miller compensation, about 1 pF for 56 degrees
XCP VP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                         $ rail decoupling, 2 pF

* replica
XM7 n7 VG VP VP sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58              $ throttle, long current source
XM3A VGD VTAP n7 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ strong half, four fingers the width of M9
XM3B VGD VTAP n7 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ finger
XM3C VGD VTAP n7 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ finger
XM3D VGD VTAP n7 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ finger
XM4 VGD VTAP n8 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58             $ sensing half, 30 um2 for matching
XM8 n8 VG VSS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58             $ under 1 mV across it, deep triode
XRR VGD VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=220                                                $ copy of the main load
XCG VG VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                         $ 3.2 pF against the decision kick

* main inverter, one copy of the replica
XM5 n5 VG VP VP sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58              $ exact copy of M7
XM1A mo VC n5 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ copy of M3
XM1B mo VC n5 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ finger
XM1C mo VC n5 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ finger
XM1D mo VC n5 VP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ finger
XM2 mo VC n6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58                $ copy of M4
XM6 n6 VG VSS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58             $ exact copy of M8
XRM mo VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=220                                                 $ 1.6 MOhm, main gain 6 to 9

* second stage, main output against Vg
XST0 st IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ tail, two units
XST1 st IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ unit
XSA da VG st VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ Vg input, lvt for the 0.63 V of Vg at ff
XSB db mo st VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ main input, no Miller gain on its drain
XPA da da VP VP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ diode loads keep both drains still
XPB db db VP VP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ copy of XPA
XPA2 so da VP VP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 1:1 mirrors, small so node
XPB2 nb2 db VP VP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 1:1
XND2 nb2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 1:1
XNO2 so nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 1:1

* Hold so just under the gain stage's trip while the main output is high, which halves the
* second-stage delay. At the trip the follower sits about 70 mV of VGS below the clamp
* diodes, so its leftover current moves the DC crossing by 0.2 mV at most over temperature.
XCS ctop pd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ unit source
XCD2 ctop ctop cmid VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ matches the follower type
XCD1 cmid cmid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ sixteen times the gain device
XCF VDD ctop so VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ clamp follower, narrow so it lets go early

* gain stage and output
XGN go so VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ trips near 0.6 V, small gate on so
XGP go pd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ unit load
XON OUT go VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum inverter for one NOR2 input
XOP OUT go VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ minimum
.ends threshold_high
