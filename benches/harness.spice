* Leytherm testbench surroundings: supply, reference, trim drivers and pad load.
* The deck sets .param code, vstart and tramp before including this file.

* supply ramp from vstart*vdd over tramp, and the reference through 100 Ohm with 1 nF
vdd vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
vrefsrc vrefs 0 {vref}
rref vrefs vref 100
cref vref 0 1n

* trim code bits follow VDD and reach the macro through two CMOS stages
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.subckt trim_driver IN OUT VDD VSS
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends trim_driver
et0 tin0 0 vdd 0 {b0}
et1 tin1 0 vdd 0 {b1}
et2 tin2 0 vdd 0 {b2}
et3 tin3 0 vdd 0 {b3}
et4 tin4 0 vdd 0 {b4}
et5 tin5 0 vdd 0 {b5}
et6 tin6 0 vdd 0 {b6}
xtd0 tin0 trim0 vdd 0 trim_driver
xtd1 tin1 trim1 vdd 0 trim_driver
xtd2 tin2 trim2 vdd 0 trim_driver
xtd3 tin3 trim3 vdd 0 trim_driver
xtd4 tin4 trim4 vdd 0 trim_driver
xtd5 tin5 trim5 vdd 0 trim_driver
xtd6 tin6 trim6 vdd 0 trim_driver

* macro, its wire loads and the pad buffer's 50 fF input on OUT
xleytherm vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 out leytherm
.include cells/leytherm_wires.spice
cpad out 0 50f

* Operating-point hints for the core, which has a second, non-conducting solution and a
* false one in res_xhigh_po. Runs from zero (uic) do not use them. Every node of the string
* near the nominal code gets one.
.nodeset v(xleytherm.pbias)={vdd-0.95} v(xleytherm.pcas)={vdd-1.17}
+ v(xleytherm.xptat.da)={vdd-0.95} v(xleytherm.xptat.nbias)=0.555
+ v(xleytherm.xptat.sxa)=0.01 v(xleytherm.xptat.sxn)={vdd} v(xleytherm.xptat.sxk)=0
+ v(xleytherm.xptat.d1)={vdd-0.58} v(xleytherm.xptat.d2)={vdd-0.58}
+ v(xleytherm.xptat.mpb_2)={vdd-0.58} v(xleytherm.xptat.tail)={0.302+(1.8-vdd)*0.4}
+ v(xleytherm.xptat.nbd)={0.302+(1.8-vdd)*0.4} v(xleytherm.xptat.e1)={0.674+(1.8-vdd)*0.65}
+ v(xleytherm.rsense)={0.674+(1.8-vdd)*0.65} v(xleytherm.rtop)={0.694+(1.8-vdd)*0.6}
+ v(xleytherm.xtrim.g4)={0.674+(1.8-vdd)*0.65} v(xleytherm.xtrim.t64)={0.674+(1.8-vdd)*0.65}
+ v(xleytherm.rbot)={0.620+(1.8-vdd)*0.75} v(xleytherm.xtrim.t127)={0.635+(1.8-vdd)*0.72}
+ v(xleytherm.xtrim.f1)={0.632+(1.8-vdd)*0.73} v(xleytherm.xtrim.f2)={0.630+(1.8-vdd)*0.73}
+ v(xleytherm.xtrim.f3)={0.627+(1.8-vdd)*0.74} v(xleytherm.xtrim.f4)={0.624+(1.8-vdd)*0.74}
+ v(xleytherm.xtrim.xrxh0.t1)={0.624+(1.8-vdd)*0.74} v(xleytherm.xtrim.xrxh0.t2)={0.620+(1.8-vdd)*0.75}

* absolute temperature as a node, for ratios printed by the decks
btk tk 0 v=temper+273.15
