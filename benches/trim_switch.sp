* trim_switch: tap decoder of trim_resistor, tap and group switches closed at codes 0, 64 and 127
.include cells/trim_resistor.spice

VDD vdd 0 {vdd}
ITOP 0 top 0.8u
VBOT bot 0 {0.62+(1.8-vdd)*0.75}
XTRIM top sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 trim_resistor
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VT6 t6 0 0

* res_xhigh_po has a false solution at hundreds of volts, so the string starts near its working point
.nodeset v(bot)={0.62+(1.8-vdd)*0.75} v(xtrim.xrxh0.t2)={0.62+(1.8-vdd)*0.75}
+ v(xtrim.xrxh0.t1)={0.625+(1.8-vdd)*0.75} v(xtrim.f4)={0.625+(1.8-vdd)*0.75}
+ v(xtrim.f3)={0.634+(1.8-vdd)*0.75} v(xtrim.f2)={0.643+(1.8-vdd)*0.75}
+ v(xtrim.f1)={0.651+(1.8-vdd)*0.75} v(xtrim.t127)={0.659+(1.8-vdd)*0.75}
+ v(xtrim.t64)={0.679+(1.8-vdd)*0.75} v(top)={0.714+(1.8-vdd)*0.75} v(sense)={0.714+(1.8-vdd)*0.75}

* RSENSE hangs on the closed switches alone, so it is solved tightly
.option klu reltol=1e-6 vntol=1e-10

.control
set num_threads=1

* code 0
op
let closed = 0
let k = 0
repeat 128
  let closed = closed + (v(xtrim.enb$&k) lt v(vdd)/2)
  let k = k + 1
end
let groups = 0
let k = 0
repeat 8
  let groups = groups + (v(xtrim.hib$&k) lt v(vdd)/2)
  let k = k + 1
end
let open_at = (v(sense) - v(top))*1e6
echo "closed_switches_c0 = $&closed"
echo "closed_groups_c0 = $&groups"
echo "sense_offset_uv_c0 = $&open_at"

* code 64
alter vt6 dc = $&v(vdd)
op
let closed = 0
let k = 0
repeat 128
  let closed = closed + (v(xtrim.enb$&k) lt v(vdd)/2)
  let k = k + 1
end
let groups = 0
let k = 0
repeat 8
  let groups = groups + (v(xtrim.hib$&k) lt v(vdd)/2)
  let k = k + 1
end
let open_at = (v(sense) - v(xtrim.t64))*1e6
echo "closed_switches_c64 = $&closed"
echo "closed_groups_c64 = $&groups"
echo "sense_offset_uv_c64 = $&open_at"

* code 127
alter vt0 dc = $&v(vdd)
alter vt1 dc = $&v(vdd)
alter vt2 dc = $&v(vdd)
alter vt3 dc = $&v(vdd)
alter vt4 dc = $&v(vdd)
alter vt5 dc = $&v(vdd)
op
let closed = 0
let k = 0
repeat 128
  let closed = closed + (v(xtrim.enb$&k) lt v(vdd)/2)
  let k = k + 1
end
let groups = 0
let k = 0
repeat 8
  let groups = groups + (v(xtrim.hib$&k) lt v(vdd)/2)
  let k = k + 1
end
let open_at = (v(sense) - v(xtrim.t127))*1e6
echo "closed_switches_c127 = $&closed"
echo "closed_groups_c127 = $&groups"
echo "sense_offset_uv_c127 = $&open_at"
.endc
.end
