* core_op: operating point of ptat_core with trim_resistor at the nominal code
.include cells/ptat_core.spice
.include cells/trim_resistor.spice

.param code=64
VDD vdd 0 {vdd}
XDUT vdd 0 pbias pcas rtop rbot ptat_core
VTOP rtop rin 0
XTRIM rin rout trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor
VBOT rout rbot 0

* eight unit copies with their cascodes, as the steering and comparator bias load PBIAS
VLOAD load 0 0.9
XLA0 la0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB0 lb0 pbias la0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC0 load pcas lb0 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA1 la1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB1 lb1 pbias la1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC1 load pcas lb1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA2 la2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB2 lb2 pbias la2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC2 load pcas lb2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA3 la3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB3 lb3 pbias la3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC3 load pcas lb3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA4 la4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB4 lb4 pbias la4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC4 load pcas lb4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA5 la5 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB5 lb5 pbias la5 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC5 load pcas lb5 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA6 la6 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB6 lb6 pbias la6 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC6 load pcas lb6 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA7 la7 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB7 lb7 pbias la7 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLC7 load pcas lb7 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim pins tied to the rails
VT0 trim0 0 {vdd*(floor(code/1)%2)}
VT1 trim1 0 {vdd*(floor(code/2)%2)}
VT2 trim2 0 {vdd*(floor(code/4)%2)}
VT3 trim3 0 {vdd*(floor(code/8)%2)}
VT4 trim4 0 {vdd*(floor(code/16)%2)}
VT5 trim5 0 {vdd*(floor(code/32)%2)}
VT6 trim6 0 {vdd*(floor(code/64)%2)}

* The xhigh body can settle on a false solution at hundreds of volts, and the core
* has its zero-current state, so the operating point starts near the real one.
.nodeset v(pbias)={vdd-0.98} v(pcas)={vdd-1.25} v(xdut.da)={vdd-0.98} v(xdut.tail)=0.27
+ v(xdut.nbias)=0.6 v(xdut.sx)=0.02 v(xdut.d1)={vdd-0.35} v(xdut.d2)={vdd-0.35}
+ v(rtop)={0.675+(1.8-vdd)*0.65} v(rbot)={0.62+(1.8-vdd)*0.7} v(xdut.e1)={0.675+(1.8-vdd)*0.65}
+ v(xtrim.f0)={0.675+(1.8-vdd)*0.65} v(xtrim.t127)={0.66+(1.8-vdd)*0.65} v(xtrim.t64)={0.62+(1.8-vdd)*0.7}

.control
op

* Saturation margins. In a series stack only the device at the drain end saturates,
* so each stack is judged there. The start-up devices are switches and are left out.
let m_mp1 = 1000*(abs(@m.xdut.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mc1 = 1000*(abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mp2 = 1000*(abs(@m.xdut.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mc2 = 1000*(abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_map = 1000*(abs(@m.xdut.xmap.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmap.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_man = 1000*(abs(@m.xdut.xman.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xman.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_mld = 1000*(abs(@m.xdut.xmldc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmldc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mlo = 1000*(abs(@m.xdut.xmloc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmloc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mpb = 1000*(abs(@m.xdut.xmpbb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpbb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnb = 1000*(abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mnp = 1000*(abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mpc = 1000*(abs(@m.xdut.xmpcd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_load = 1000*(abs(@m.xlb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlb0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp1_mv = $&m_mp1"
echo "margin_mc1_mv = $&m_mc1"
echo "margin_mp2_mv = $&m_mp2"
echo "margin_mc2_mv = $&m_mc2"
echo "margin_map_mv = $&m_map"
echo "margin_man_mv = $&m_man"
echo "margin_mld_mv = $&m_mld"
echo "margin_mlo_mv = $&m_mlo"
echo "margin_mpb_mv = $&m_mpb"
echo "margin_mnb_mv = $&m_mnb"
echo "margin_mnp_mv = $&m_mnp"
echo "margin_mpc_mv = $&m_mpc"
echo "margin_copy_mv = $&m_load"
let m_min = min(m_mp1, min(m_mc1, min(m_mp2, min(m_mc2, min(m_map, min(m_man, min(m_mld, min(m_mlo, min(m_mpb, min(m_mnb, min(m_mnp, min(m_mpc, m_load))))))))))))
echo "sat_margin_min_mv = $&m_min"

* core current, start-up draw and supply current
let iptat = 1e6*i(vtop)
let icopy = 1e6*abs(@m.xlb0.msky130_fd_pr__pfet_01v8_lvt[id])
let i_pullup = 1e9*abs(@m.xdut.xms2h.msky130_fd_pr__pfet_01v8[id])
let i_inject = 1e9*abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[id])
let startup = i_pullup + i_inject
let icore = -1e6*i(vdd) - 8*icopy
echo "iptat_ua = $&iptat"
echo "icopy_ua = $&icopy"
echo "startup_na = $&startup"
echo "startup_inject_na = $&i_inject"
echo "core_supply_ua = $&icore"

* Leakage balance. The string's loss is the current that enters RTOP and never
* reaches the 8x emitters, and the dummies' loss is their junction current.
let leak_string = i(vtop) - i(vbot)
let leak_dummy = -@m.xdut.xdn.msky130_fd_pr__nfet_01v8_lvt[ibd] - @m.xdut.xdn.msky130_fd_pr__nfet_01v8_lvt[ibs] - @m.xdut.xdp.msky130_fd_pr__pfet_01v8_lvt[ibd] - @m.xdut.xdp.msky130_fd_pr__pfet_01v8_lvt[ibs]
let leak_string_na = 1e9*leak_string
let leak_dummy_na = 1e9*leak_dummy
let leak_mismatch = 100*(leak_string - leak_dummy)/i(vtop)
echo "leak_string_na = $&leak_string_na"
echo "leak_dummy_na = $&leak_dummy_na"
echo "leak_mismatch_pct = $&leak_mismatch"

let vrt = 1000*v(rtop)
let vpb = 1000*v(pbias)
let vpc = 1000*v(pcas)
echo "v_rtop_mv = $&vrt"
echo "v_pbias_mv = $&vpb"
echo "v_pcas_mv = $&vpc"

* supply sensitivity, the same deck at 1.62, 1.80 and 1.98 V (plots op2 to op4)
alter vdd dc=1.62
op
alter vdd dc=1.8
op
alter vdd dc=1.98
op
let i_max = max(op2.i(vtop), max(op3.i(vtop), op4.i(vtop)))
let i_min = min(op2.i(vtop), min(op3.i(vtop), op4.i(vtop)))
let supply_change = 100*(i_max - i_min)/op3.i(vtop)
let i_low_ua = 1e6*op2.i(vtop)
let i_high_ua = 1e6*op4.i(vtop)
echo "iptat_1v62_ua = $&i_low_ua"
echo "iptat_1v98_ua = $&i_high_ua"
echo "supply_change_pct = $&supply_change"
.endc
.end
