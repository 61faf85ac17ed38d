* trim_switch: closed tap switch resistance against R at codes 0, 64 and 127
.include cells/ptat_core.spice
.include cells/trim_resistor.spice

VDD vdd 0 {vdd}

* code 0, trim pins tied to the rails
XCORE0 vdd 0 pbias0 pcas0 rtop0 rbot0 ptat_core
VTOP0 rtop0 rin0 0
XTRIM0 rin0 rout0 0 0 0 0 0 0 0 vdd 0 trim_resistor
VBOT0 rout0 rbot0 0
.nodeset v(pbias0)={vdd-0.98} v(pcas0)={vdd-1.25} v(xcore0.da)={vdd-0.98} v(xcore0.tail)=0.27
+ v(xcore0.nbias)=0.6 v(xcore0.sx)=0.02 v(xcore0.d1)={vdd-0.35} v(xcore0.d2)={vdd-0.35}
+ v(rtop0)={0.675+(1.8-vdd)*0.65} v(rbot0)={0.62+(1.8-vdd)*0.7} v(xcore0.e1)={0.675+(1.8-vdd)*0.65}
+ v(xtrim0.f0)={0.675+(1.8-vdd)*0.65} v(xtrim0.t127)={0.66+(1.8-vdd)*0.65} v(xtrim0.t0)={0.62+(1.8-vdd)*0.7}

* code 64, trim pins tied to the rails
XCORE64 vdd 0 pbias64 pcas64 rtop64 rbot64 ptat_core
VTOP64 rtop64 rin64 0
XTRIM64 rin64 rout64 0 0 0 0 0 0 vdd vdd 0 trim_resistor
VBOT64 rout64 rbot64 0
.nodeset v(pbias64)={vdd-0.98} v(pcas64)={vdd-1.25} v(xcore64.da)={vdd-0.98} v(xcore64.tail)=0.27
+ v(xcore64.nbias)=0.6 v(xcore64.sx)=0.02 v(xcore64.d1)={vdd-0.35} v(xcore64.d2)={vdd-0.35}
+ v(rtop64)={0.675+(1.8-vdd)*0.65} v(rbot64)={0.62+(1.8-vdd)*0.7} v(xcore64.e1)={0.675+(1.8-vdd)*0.65}
+ v(xtrim64.f0)={0.675+(1.8-vdd)*0.65} v(xtrim64.t127)={0.66+(1.8-vdd)*0.65} v(xtrim64.t64)={0.62+(1.8-vdd)*0.7}

* code 127, trim pins tied to the rails
XCORE127 vdd 0 pbias127 pcas127 rtop127 rbot127 ptat_core
VTOP127 rtop127 rin127 0
XTRIM127 rin127 rout127 vdd vdd vdd vdd vdd vdd vdd vdd 0 trim_resistor
VBOT127 rout127 rbot127 0
.nodeset v(pbias127)={vdd-0.98} v(pcas127)={vdd-1.25} v(xcore127.da)={vdd-0.98} v(xcore127.tail)=0.27
+ v(xcore127.nbias)=0.6 v(xcore127.sx)=0.02 v(xcore127.d1)={vdd-0.35} v(xcore127.d2)={vdd-0.35}
+ v(rtop127)={0.675+(1.8-vdd)*0.65} v(rbot127)={0.62+(1.8-vdd)*0.7} v(xcore127.e1)={0.675+(1.8-vdd)*0.65}
+ v(xtrim127.f0)={0.675+(1.8-vdd)*0.65} v(xtrim127.t127)={0.66+(1.8-vdd)*0.65}

.control
op

* code 0
let ron0 = (v(xtrim0.t0) - v(rout0))/i(vbot0)
let r0 = (v(rin0) - v(rout0))/i(vbot0)
let share0 = 100*ron0/r0
let rk0 = r0/1000
let leak0 = 100*(i(vtop0) - i(vbot0))/i(vtop0)
let iu0 = 1e6*i(vtop0)
echo "ron_share_pct_c0 = $&share0"
echo "ron_ohm_c0 = $&ron0"
echo "r_kohm_c0 = $&rk0"
echo "leak_pct_c0 = $&leak0"
echo "iptat_ua_c0 = $&iu0"

* code 64
let ron64 = (v(xtrim64.t64) - v(rout64))/i(vbot64)
let r64 = (v(rin64) - v(rout64))/i(vbot64)
let share64 = 100*ron64/r64
let rk64 = r64/1000
let leak64 = 100*(i(vtop64) - i(vbot64))/i(vtop64)
let iu64 = 1e6*i(vtop64)
echo "ron_share_pct_c64 = $&share64"
echo "ron_ohm_c64 = $&ron64"
echo "r_kohm_c64 = $&rk64"
echo "leak_pct_c64 = $&leak64"
echo "iptat_ua_c64 = $&iu64"

* code 127
let ron127 = (v(xtrim127.t127) - v(rout127))/i(vbot127)
let r127 = (v(rin127) - v(rout127))/i(vbot127)
let share127 = 100*ron127/r127
let rk127 = r127/1000
let leak127 = 100*(i(vtop127) - i(vbot127))/i(vtop127)
let iu127 = 1e6*i(vtop127)
echo "ron_share_pct_c127 = $&share127"
echo "ron_ohm_c127 = $&ron127"
echo "r_kohm_c127 = $&rk127"
echo "leak_pct_c127 = $&leak127"
echo "iptat_ua_c127 = $&iu127"

let ratio_lo = iu64/iu0
let ratio_hi = iu127/iu64
echo "ratio_c64_c0 = $&ratio_lo"
echo "ratio_c127_c64 = $&ratio_hi"

* count of closed tap switches at each code
let closed = 0
let k = 0
repeat 128
  let en = v(xtrim0.en$&k)
  let closed = closed + (en gt v(vdd)/2)
  let k = k + 1
end
echo "closed_switches_c0 = $&closed"
let closed = 0
let k = 0
repeat 128
  let en = v(xtrim64.en$&k)
  let closed = closed + (en gt v(vdd)/2)
  let k = k + 1
end
echo "closed_switches_c64 = $&closed"
let closed = 0
let k = 0
repeat 128
  let en = v(xtrim127.en$&k)
  let closed = closed + (en gt v(vdd)/2)
  let k = k + 1
end
echo "closed_switches_c127 = $&closed"
.endc
.end
