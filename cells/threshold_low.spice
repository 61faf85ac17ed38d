* VL threshold of the comparator
.subckt threshold_low VDD VSS VC VTAP IB OUT VGD VG PGD PG
* bias
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input diode of IB, long for matched copies
xnstr pstr IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy for the clamp bias string
xpstr pstr pstr vp vp sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clamp bias diode, referred to the rail
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x copy, second-stage tail
* rail
xpass vp PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail pass device, 0.17 V drop at ss_cold
xm7f sf VSS vp vp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of M7, deep triode
xm3f PGD VTAP sf vp sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ half of M3 on the tap: sets VP
xfsink PGD IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x copy of IB into the setpoint branch
xcp vp VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF on VP, dominant pole of the rail loop
xcs PGD xs sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ loop zero, with xrs
xrs xs VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40 $ loop zero, with xcs
* replica
xm7 s3 VG vp vp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ M7, triode degeneration of the sense device
xm3 c3 VTAP s3 vp sky130_fd_pr__pfet_01v8 w=48 l=1.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ M3, 72 um2 for about 1 mV pair sigma
xca3 VGD VSS c3 vp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps the drain swing off the tap
xm4 VGD VTAP n4 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M4, longest native the kit models
xm8 n4 VG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M8, long current source throttling M4
xfr vp vgn VGD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the main clamp
xsgn vgn pstr vp vp sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp current, about 35 nA
xdgn vgn vgn VG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts the clamp gate one VGS above Vg
xcg VG VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ MIM on Vg against the decision's kick
* main
xm5 s1 VG vp vp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ M5, exact copy of M7
xm1 c1 VC s1 vp sky130_fd_pr__pfet_01v8 w=48 l=1.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ M1, exact copy of M3
xca1 outm VSS c1 vp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ exact copy of xca3
xm2 outm VC n2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M2, exact copy of M4
xm6 n2 VG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M6, exact copy of M8
xfm vp vgn outm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp: holds the main output near Vg
xsgm vgm pstr vp vp sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xsgn
xdgm vgm vgm outm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdgn, so the main sees the replica's currents
* second stage
xs2a da outm tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, main output side
xs2b db VG tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, Vg side on a diode
xs2da da da VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
xs2db db db VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
* gain stage
xga g da VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the main side
xgb nb db VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the Vg side
xgnd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS mirror diode
xgns g nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS mirror output
xmh h g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-down
xmhl h db VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, copy of the Vg-side current
xi1n OUT h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, minimum size
xi1p OUT h VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter, minimum size
.ends threshold_low
