* comparator_bias: the comparator's own bias branch.
* One half unit from the core's PBIAS feeds an NMOS diode, which sets a
* PMOS bias of the comparator's own; every comparator current comes from that, so no
* PBIAS-gated drain in the comparator moves at a flip. Both bias nodes carry MIM.
.subckt comparator_bias VDD VSS PBIAS PCAS IBL IBH
* half-width unit, upper half: 0.4 uA
XMCA CA1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half-width unit, lower half
XMCB CA2 PBIAS CA1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half-width cascode
XMCC NBC PCAS CA2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS diode, L=8 for copy matching
XMND NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNB NBC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 5/8 copy: 0.25 uA into the PMOS diode
XMNC PBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PMOS diode at the core unit's current density, cascoded the wide-swing way on PCAS
XMPA PB1 PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode, lower half
XMPB PB2 PBC PB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode cascode; its drain is the diode's gate
XMPC PBC PCAS PB2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCPB VDD PBC sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 0.25 uA into the VL threshold
XMLA LB1 PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy, lower half
XMLB LB2 PBC LB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy cascode
XMLC IBL PCAS LB2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 0.25 uA into the VH threshold
XMHA HB1 PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy, lower half
XMHB HB2 PBC HB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy cascode
XMHC IBH PCAS HB2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends comparator_bias
