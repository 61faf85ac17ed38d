* Synthetic Kelvin trim resistor, R(code) = 48.94k * 1.005^(127 - code) at 27 C, xhigh 10% of R at code 64
.subckt trim_resistor RTOP RSENSE RBOT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VDD VSS
* fixed xhigh section
XRXH0 RBOT nx0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.245819
XRXH1 nx0 nx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.245819
* fixed generic section
XRFIX0 nx1 nf0 sky130_fd_pr__res_generic_po w=1 l=206.790090
XRFIX1 nf0 nf1 sky130_fd_pr__res_generic_po w=1 l=206.790090
XRFIX2 nf1 nf2 sky130_fd_pr__res_generic_po w=1 l=206.790090
XRFIX3 nf2 tap127 sky130_fd_pr__res_generic_po w=1 l=206.790090
* tap string
XRSEG126 tap127 tap126 sky130_fd_pr__res_generic_po w=1
+ l=4.791901
XRSEG125 tap126 tap125 sky130_fd_pr__res_generic_po w=1
+ l=4.815861
XRSEG124 tap125 tap124 sky130_fd_pr__res_generic_po w=1
+ l=4.839940
XRSEG123 tap124 tap123 sky130_fd_pr__res_generic_po w=1
+ l=4.864140
XRSEG122 tap123 tap122 sky130_fd_pr__res_generic_po w=1
+ l=4.888461
XRSEG121 tap122 tap121 sky130_fd_pr__res_generic_po w=1
+ l=4.912903
XRSEG120 tap121 tap120 sky130_fd_pr__res_generic_po w=1
+ l=4.937467
XRSEG119 tap120 tap119 sky130_fd_pr__res_generic_po w=1
+ l=4.962155
XRSEG118 tap119 tap118 sky130_fd_pr__res_generic_po w=1
+ l=4.986966
XRSEG117 tap118 tap117 sky130_fd_pr__res_generic_po w=1
+ l=5.011900
XRSEG116 tap117 tap116 sky130_fd_pr__res_generic_po w=1
+ l=5.036960
XRSEG115 tap116 tap115 sky130_fd_pr__res_generic_po w=1
+ l=5.062145
XRSEG114 tap115 tap114 sky130_fd_pr__res_generic_po w=1
+ l=5.087455
XRSEG113 tap114 tap113 sky130_fd_pr__res_generic_po w=1
+ l=5.112893
XRSEG112 tap113 tap112 sky130_fd_pr__res_generic_po w=1
+ l=5.138457
XRSEG111 tap112 tap111 sky130_fd_pr__res_generic_po w=1
+ l=5.164149
XRSEG110 tap111 tap110 sky130_fd_pr__res_generic_po w=1
+ l=5.189970
XRSEG109 tap110 tap109 sky130_fd_pr__res_generic_po w=1
+ l=5.215920
XRSEG108 tap109 tap108 sky130_fd_pr__res_generic_po w=1
+ l=5.242000
XRSEG107 tap108 tap107 sky130_fd_pr__res_generic_po w=1
+ l=5.268210
XRSEG106 tap107 tap106 sky130_fd_pr__res_generic_po w=1
+ l=5.294551
XRSEG105 tap106 tap105 sky130_fd_pr__res_generic_po w=1
+ l=5.321023
XRSEG104 tap105 tap104 sky130_fd_pr__res_generic_po w=1
+ l=5.347629
XRSEG103 tap104 tap103 sky130_fd_pr__res_generic_po w=1
+ l=5.374367
XRSEG102 tap103 tap102 sky130_fd_pr__res_generic_po w=1
+ l=5.401238
XRSEG101 tap102 tap101 sky130_fd_pr__res_generic_po w=1
+ l=5.428245
XRSEG100 tap101 tap100 sky130_fd_pr__res_generic_po w=1
+ l=5.455386
XRSEG99 tap100 tap99 sky130_fd_pr__res_generic_po w=1
+ l=5.482663
XRSEG98 tap99 tap98 sky130_fd_pr__res_generic_po w=1
+ l=5.510076
XRSEG97 tap98 tap97 sky130_fd_pr__res_generic_po w=1
+ l=5.537627
XRSEG96 tap97 tap96 sky130_fd_pr__res_generic_po w=1
+ l=5.565315
XRSEG95 tap96 tap95 sky130_fd_pr__res_generic_po w=1
+ l=5.593141
XRSEG94 tap95 tap94 sky130_fd_pr__res_generic_po w=1
+ l=5.621107
XRSEG93 tap94 tap93 sky130_fd_pr__res_generic_po w=1
+ l=5.649212
XRSEG92 tap93 tap92 sky130_fd_pr__res_generic_po w=1
+ l=5.677459
XRSEG91 tap92 tap91 sky130_fd_pr__res_generic_po w=1
+ l=5.705846
XRSEG90 tap91 tap90 sky130_fd_pr__res_generic_po w=1
+ l=5.734375
XRSEG89 tap90 tap89 sky130_fd_pr__res_generic_po w=1
+ l=5.763047
XRSEG88 tap89 tap88 sky130_fd_pr__res_generic_po w=1
+ l=5.791862
XRSEG87 tap88 tap87 sky130_fd_pr__res_generic_po w=1
+ l=5.820821
XRSEG86 tap87 tap86 sky130_fd_pr__res_generic_po w=1
+ l=5.849926
XRSEG85 tap86 tap85 sky130_fd_pr__res_generic_po w=1
+ l=5.879175
XRSEG84 tap85 tap84 sky130_fd_pr__res_generic_po w=1
+ l=5.908571
XRSEG83 tap84 tap83 sky130_fd_pr__res_generic_po w=1
+ l=5.938114
XRSEG82 tap83 tap82 sky130_fd_pr__res_generic_po w=1
+ l=5.967805
XRSEG81 tap82 tap81 sky130_fd_pr__res_generic_po w=1
+ l=5.997644
XRSEG80 tap81 tap80 sky130_fd_pr__res_generic_po w=1
+ l=6.027632
XRSEG79 tap80 tap79 sky130_fd_pr__res_generic_po w=1
+ l=6.057770
XRSEG78 tap79 tap78 sky130_fd_pr__res_generic_po w=1
+ l=6.088059
XRSEG77 tap78 tap77 sky130_fd_pr__res_generic_po w=1
+ l=6.118499
XRSEG76 tap77 tap76 sky130_fd_pr__res_generic_po w=1
+ l=6.149092
XRSEG75 tap76 tap75 sky130_fd_pr__res_generic_po w=1
+ l=6.179837
XRSEG74 tap75 tap74 sky130_fd_pr__res_generic_po w=1
+ l=6.210736
XRSEG73 tap74 tap73 sky130_fd_pr__res_generic_po w=1
+ l=6.241790
XRSEG72 tap73 tap72 sky130_fd_pr__res_generic_po w=1
+ l=6.272999
XRSEG71 tap72 tap71 sky130_fd_pr__res_generic_po w=1
+ l=6.304364
XRSEG70 tap71 tap70 sky130_fd_pr__res_generic_po w=1
+ l=6.335886
XRSEG69 tap70 tap69 sky130_fd_pr__res_generic_po w=1
+ l=6.367565
XRSEG68 tap69 tap68 sky130_fd_pr__res_generic_po w=1
+ l=6.399403
XRSEG67 tap68 tap67 sky130_fd_pr__res_generic_po w=1
+ l=6.431400
XRSEG66 tap67 tap66 sky130_fd_pr__res_generic_po w=1
+ l=6.463557
XRSEG65 tap66 tap65 sky130_fd_pr__res_generic_po w=1
+ l=6.495875
XRSEG64 tap65 tap64 sky130_fd_pr__res_generic_po w=1
+ l=6.528354
XRSEG63 tap64 tap63 sky130_fd_pr__res_generic_po w=1
+ l=6.560996
XRSEG62 tap63 tap62 sky130_fd_pr__res_generic_po w=1
+ l=6.593801
XRSEG61 tap62 tap61 sky130_fd_pr__res_generic_po w=1
+ l=6.626770
XRSEG60 tap61 tap60 sky130_fd_pr__res_generic_po w=1
+ l=6.659904
XRSEG59 tap60 tap59 sky130_fd_pr__res_generic_po w=1
+ l=6.693203
XRSEG58 tap59 tap58 sky130_fd_pr__res_generic_po w=1
+ l=6.726669
XRSEG57 tap58 tap57 sky130_fd_pr__res_generic_po w=1
+ l=6.760303
XRSEG56 tap57 tap56 sky130_fd_pr__res_generic_po w=1
+ l=6.794104
XRSEG55 tap56 tap55 sky130_fd_pr__res_generic_po w=1
+ l=6.828075
XRSEG54 tap55 tap54 sky130_fd_pr__res_generic_po w=1
+ l=6.862215
XRSEG53 tap54 tap53 sky130_fd_pr__res_generic_po w=1
+ l=6.896526
XRSEG52 tap53 tap52 sky130_fd_pr__res_generic_po w=1
+ l=6.931009
XRSEG51 tap52 tap51 sky130_fd_pr__res_generic_po w=1
+ l=6.965664
XRSEG50 tap51 tap50 sky130_fd_pr__res_generic_po w=1
+ l=7.000492
XRSEG49 tap50 tap49 sky130_fd_pr__res_generic_po w=1
+ l=7.035494
XRSEG48 tap49 tap48 sky130_fd_pr__res_generic_po w=1
+ l=7.070672
XRSEG47 tap48 tap47 sky130_fd_pr__res_generic_po w=1
+ l=7.106025
XRSEG46 tap47 tap46 sky130_fd_pr__res_generic_po w=1
+ l=7.141555
XRSEG45 tap46 tap45 sky130_fd_pr__res_generic_po w=1
+ l=7.177263
XRSEG44 tap45 tap44 sky130_fd_pr__res_generic_po w=1
+ l=7.213150
XRSEG43 tap44 tap43 sky130_fd_pr__res_generic_po w=1
+ l=7.249215
XRSEG42 tap43 tap42 sky130_fd_pr__res_generic_po w=1
+ l=7.285461
XRSEG41 tap42 tap41 sky130_fd_pr__res_generic_po w=1
+ l=7.321889
XRSEG40 tap41 tap40 sky130_fd_pr__res_generic_po w=1
+ l=7.358498
XRSEG39 tap40 tap39 sky130_fd_pr__res_generic_po w=1
+ l=7.395291
XRSEG38 tap39 tap38 sky130_fd_pr__res_generic_po w=1
+ l=7.432267
XRSEG37 tap38 tap37 sky130_fd_pr__res_generic_po w=1
+ l=7.469428
XRSEG36 tap37 tap36 sky130_fd_pr__res_generic_po w=1
+ l=7.506776
XRSEG35 tap36 tap35 sky130_fd_pr__res_generic_po w=1
+ l=7.544309
XRSEG34 tap35 tap34 sky130_fd_pr__res_generic_po w=1
+ l=7.582031
XRSEG33 tap34 tap33 sky130_fd_pr__res_generic_po w=1
+ l=7.619941
XRSEG32 tap33 tap32 sky130_fd_pr__res_generic_po w=1
+ l=7.658041
XRSEG31 tap32 tap31 sky130_fd_pr__res_generic_po w=1
+ l=7.696331
XRSEG30 tap31 tap30 sky130_fd_pr__res_generic_po w=1
+ l=7.734813
XRSEG29 tap30 tap29 sky130_fd_pr__res_generic_po w=1
+ l=7.773487
XRSEG28 tap29 tap28 sky130_fd_pr__res_generic_po w=1
+ l=7.812354
XRSEG27 tap28 tap27 sky130_fd_pr__res_generic_po w=1
+ l=7.851416
XRSEG26 tap27 tap26 sky130_fd_pr__res_generic_po w=1
+ l=7.890673
XRSEG25 tap26 tap25 sky130_fd_pr__res_generic_po w=1
+ l=7.930126
XRSEG24 tap25 tap24 sky130_fd_pr__res_generic_po w=1
+ l=7.969777
XRSEG23 tap24 tap23 sky130_fd_pr__res_generic_po w=1
+ l=8.009626
XRSEG22 tap23 tap22 sky130_fd_pr__res_generic_po w=1
+ l=8.049674
XRSEG21 tap22 tap21 sky130_fd_pr__res_generic_po w=1
+ l=8.089922
XRSEG20 tap21 tap20 sky130_fd_pr__res_generic_po w=1
+ l=8.130372
XRSEG19 tap20 tap19 sky130_fd_pr__res_generic_po w=1
+ l=8.171024
XRSEG18 tap19 tap18 sky130_fd_pr__res_generic_po w=1
+ l=8.211879
XRSEG17 tap18 tap17 sky130_fd_pr__res_generic_po w=1
+ l=8.252938
XRSEG16 tap17 tap16 sky130_fd_pr__res_generic_po w=1
+ l=8.294203
XRSEG15 tap16 tap15 sky130_fd_pr__res_generic_po w=1
+ l=8.335674
XRSEG14 tap15 tap14 sky130_fd_pr__res_generic_po w=1
+ l=8.377352
XRSEG13 tap14 tap13 sky130_fd_pr__res_generic_po w=1
+ l=8.419239
XRSEG12 tap13 tap12 sky130_fd_pr__res_generic_po w=1
+ l=8.461335
XRSEG11 tap12 tap11 sky130_fd_pr__res_generic_po w=1
+ l=8.503642
XRSEG10 tap11 tap10 sky130_fd_pr__res_generic_po w=1
+ l=8.546160
XRSEG9 tap10 tap9 sky130_fd_pr__res_generic_po w=1
+ l=8.588891
XRSEG8 tap9 tap8 sky130_fd_pr__res_generic_po w=1
+ l=8.631836
XRSEG7 tap8 tap7 sky130_fd_pr__res_generic_po w=1
+ l=8.674995
XRSEG6 tap7 tap6 sky130_fd_pr__res_generic_po w=1
+ l=8.718370
XRSEG5 tap6 tap5 sky130_fd_pr__res_generic_po w=1
+ l=8.761962
XRSEG4 tap5 tap4 sky130_fd_pr__res_generic_po w=1
+ l=8.805771
XRSEG3 tap4 tap3 sky130_fd_pr__res_generic_po w=1
+ l=8.849800
XRSEG2 tap3 tap2 sky130_fd_pr__res_generic_po w=1
+ l=8.894049
XRSEG1 tap2 tap1 sky130_fd_pr__res_generic_po w=1
+ l=8.938520
XRSEG0 tap1 RTOP sky130_fd_pr__res_generic_po w=1
+ l=8.983212
* tap switches
XTGN0 RTOP sel0 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP0 RSENSE selb0 RTOP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN1 tap1 sel1 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP1 RSENSE selb1 tap1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN2 tap2 sel2 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP2 RSENSE selb2 tap2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN3 tap3 sel3 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP3 RSENSE selb3 tap3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN4 tap4 sel4 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP4 RSENSE selb4 tap4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN5 tap5 sel5 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP5 RSENSE selb5 tap5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN6 tap6 sel6 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP6 RSENSE selb6 tap6 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN7 tap7 sel7 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP7 RSENSE selb7 tap7 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN8 tap8 sel8 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP8 RSENSE selb8 tap8 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN9 tap9 sel9 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP9 RSENSE selb9 tap9 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN10 tap10 sel10 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP10 RSENSE selb10 tap10 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN11 tap11 sel11 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP11 RSENSE selb11 tap11 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN12 tap12 sel12 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP12 RSENSE selb12 tap12 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN13 tap13 sel13 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP13 RSENSE selb13 tap13 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN14 tap14 sel14 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP14 RSENSE selb14 tap14 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN15 tap15 sel15 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP15 RSENSE selb15 tap15 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN16 tap16 sel16 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP16 RSENSE selb16 tap16 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN17 tap17 sel17 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP17 RSENSE selb17 tap17 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN18 tap18 sel18 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP18 RSENSE selb18 tap18 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN19 tap19 sel19 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP19 RSENSE selb19 tap19 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN20 tap20 sel20 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP20 RSENSE selb20 tap20 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN21 tap21 sel21 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP21 RSENSE selb21 tap21 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN22 tap22 sel22 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP22 RSENSE selb22 tap22 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN23 tap23 sel23 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP23 RSENSE selb23 tap23 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN24 tap24 sel24 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP24 RSENSE selb24 tap24 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN25 tap25 sel25 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP25 RSENSE selb25 tap25 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN26 tap26 sel26 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP26 RSENSE selb26 tap26 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN27 tap27 sel27 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP27 RSENSE selb27 tap27 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN28 tap28 sel28 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP28 RSENSE selb28 tap28 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN29 tap29 sel29 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP29 RSENSE selb29 tap29 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN30 tap30 sel30 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP30 RSENSE selb30 tap30 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN31 tap31 sel31 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP31 RSENSE selb31 tap31 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN32 tap32 sel32 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP32 RSENSE selb32 tap32 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN33 tap33 sel33 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP33 RSENSE selb33 tap33 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN34 tap34 sel34 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP34 RSENSE selb34 tap34 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN35 tap35 sel35 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP35 RSENSE selb35 tap35 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN36 tap36 sel36 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP36 RSENSE selb36 tap36 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN37 tap37 sel37 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP37 RSENSE selb37 tap37 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN38 tap38 sel38 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP38 RSENSE selb38 tap38 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN39 tap39 sel39 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP39 RSENSE selb39 tap39 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN40 tap40 sel40 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP40 RSENSE selb40 tap40 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN41 tap41 sel41 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP41 RSENSE selb41 tap41 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN42 tap42 sel42 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP42 RSENSE selb42 tap42 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN43 tap43 sel43 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP43 RSENSE selb43 tap43 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN44 tap44 sel44 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP44 RSENSE selb44 tap44 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN45 tap45 sel45 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP45 RSENSE selb45 tap45 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN46 tap46 sel46 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP46 RSENSE selb46 tap46 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN47 tap47 sel47 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP47 RSENSE selb47 tap47 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN48 tap48 sel48 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP48 RSENSE selb48 tap48 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN49 tap49 sel49 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP49 RSENSE selb49 tap49 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN50 tap50 sel50 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP50 RSENSE selb50 tap50 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN51 tap51 sel51 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP51 RSENSE selb51 tap51 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN52 tap52 sel52 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP52 RSENSE selb52 tap52 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN53 tap53 sel53 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP53 RSENSE selb53 tap53 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN54 tap54 sel54 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP54 RSENSE selb54 tap54 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN55 tap55 sel55 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP55 RSENSE selb55 tap55 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN56 tap56 sel56 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP56 RSENSE selb56 tap56 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN57 tap57 sel57 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP57 RSENSE selb57 tap57 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN58 tap58 sel58 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP58 RSENSE selb58 tap58 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN59 tap59 sel59 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP59 RSENSE selb59 tap59 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN60 tap60 sel60 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP60 RSENSE selb60 tap60 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN61 tap61 sel61 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP61 RSENSE selb61 tap61 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN62 tap62 sel62 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP62 RSENSE selb62 tap62 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN63 tap63 sel63 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP63 RSENSE selb63 tap63 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN64 tap64 sel64 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP64 RSENSE selb64 tap64 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN65 tap65 sel65 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP65 RSENSE selb65 tap65 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN66 tap66 sel66 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP66 RSENSE selb66 tap66 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN67 tap67 sel67 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP67 RSENSE selb67 tap67 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN68 tap68 sel68 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP68 RSENSE selb68 tap68 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN69 tap69 sel69 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP69 RSENSE selb69 tap69 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN70 tap70 sel70 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP70 RSENSE selb70 tap70 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN71 tap71 sel71 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP71 RSENSE selb71 tap71 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN72 tap72 sel72 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP72 RSENSE selb72 tap72 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN73 tap73 sel73 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP73 RSENSE selb73 tap73 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN74 tap74 sel74 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP74 RSENSE selb74 tap74 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN75 tap75 sel75 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP75 RSENSE selb75 tap75 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN76 tap76 sel76 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP76 RSENSE selb76 tap76 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN77 tap77 sel77 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP77 RSENSE selb77 tap77 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN78 tap78 sel78 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP78 RSENSE selb78 tap78 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN79 tap79 sel79 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP79 RSENSE selb79 tap79 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN80 tap80 sel80 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP80 RSENSE selb80 tap80 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN81 tap81 sel81 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP81 RSENSE selb81 tap81 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN82 tap82 sel82 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP82 RSENSE selb82 tap82 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN83 tap83 sel83 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP83 RSENSE selb83 tap83 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN84 tap84 sel84 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP84 RSENSE selb84 tap84 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN85 tap85 sel85 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP85 RSENSE selb85 tap85 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN86 tap86 sel86 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP86 RSENSE selb86 tap86 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN87 tap87 sel87 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP87 RSENSE selb87 tap87 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN88 tap88 sel88 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP88 RSENSE selb88 tap88 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN89 tap89 sel89 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP89 RSENSE selb89 tap89 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN90 tap90 sel90 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP90 RSENSE selb90 tap90 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN91 tap91 sel91 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP91 RSENSE selb91 tap91 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN92 tap92 sel92 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP92 RSENSE selb92 tap92 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN93 tap93 sel93 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP93 RSENSE selb93 tap93 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN94 tap94 sel94 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP94 RSENSE selb94 tap94 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN95 tap95 sel95 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP95 RSENSE selb95 tap95 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN96 tap96 sel96 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP96 RSENSE selb96 tap96 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN97 tap97 sel97 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP97 RSENSE selb97 tap97 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN98 tap98 sel98 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP98 RSENSE selb98 tap98 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN99 tap99 sel99 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP99 RSENSE selb99 tap99 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN100 tap100 sel100 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP100 RSENSE selb100 tap100 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN101 tap101 sel101 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP101 RSENSE selb101 tap101 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN102 tap102 sel102 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP102 RSENSE selb102 tap102 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN103 tap103 sel103 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP103 RSENSE selb103 tap103 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN104 tap104 sel104 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP104 RSENSE selb104 tap104 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN105 tap105 sel105 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP105 RSENSE selb105 tap105 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN106 tap106 sel106 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP106 RSENSE selb106 tap106 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN107 tap107 sel107 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP107 RSENSE selb107 tap107 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN108 tap108 sel108 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP108 RSENSE selb108 tap108 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN109 tap109 sel109 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP109 RSENSE selb109 tap109 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN110 tap110 sel110 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP110 RSENSE selb110 tap110 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN111 tap111 sel111 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP111 RSENSE selb111 tap111 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN112 tap112 sel112 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP112 RSENSE selb112 tap112 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN113 tap113 sel113 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP113 RSENSE selb113 tap113 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN114 tap114 sel114 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP114 RSENSE selb114 tap114 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN115 tap115 sel115 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP115 RSENSE selb115 tap115 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN116 tap116 sel116 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP116 RSENSE selb116 tap116 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN117 tap117 sel117 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP117 RSENSE selb117 tap117 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN118 tap118 sel118 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP118 RSENSE selb118 tap118 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN119 tap119 sel119 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP119 RSENSE selb119 tap119 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN120 tap120 sel120 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP120 RSENSE selb120 tap120 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN121 tap121 sel121 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP121 RSENSE selb121 tap121 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN122 tap122 sel122 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP122 RSENSE selb122 tap122 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN123 tap123 sel123 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP123 RSENSE selb123 tap123 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN124 tap124 sel124 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP124 RSENSE selb124 tap124 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN125 tap125 sel125 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP125 RSENSE selb125 tap125 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN126 tap126 sel126 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP126 RSENSE selb126 tap126 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN127 tap127 sel127 RSENSE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGP127 RSENSE selb127 tap127 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* decoder stand-in, one inverter
XDN0 selb0 sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP0 selb0 sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trim_resistor
