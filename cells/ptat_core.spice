* ptat_core: deltaVBE/R core, an error amplifier holds the 1x emitter and the sensed tap equal
.subckt ptat_core VDD VSS PBIAS PCAS RTOP RSENSE RBOT

* PTAT sources
* Unit current source: two pfet_01v8_lvt w=6 l=20 in series, at PBIAS, with the
* w=10 l=1 cascode at PCAS. L=40 in strong inversion keeps two copies within about
* 0.35% sigma, and lvt leaves 50 mV of margin under the cascode at ss, -40 C, 1.62 V.
* unit, upper half
XMP1A MP1_1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit, lower half
XMP1B D1 PBIAS MP1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wide cascode, weak inversion: small VSG above the 1x emitter
XMC1 E1 PCAS D1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* unit, upper half
XMP2A MP2_1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit, lower half
XMP2B D2 PBIAS MP2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same cascode as XMC1, into the top of the string
XMC2 RTOP PCAS D2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pnp 1:8
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8A VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8B VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8C VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8D VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8E VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8F VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8G VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8H VSS VSS RBOT sky130_fd_pr__pnp_05v5_W3p40L3p40

* error amplifier
* The loads are unit copies fed by a tail of two unit currents, so at balance the
* load's gate DA sits exactly where PBIAS has to be, at every corner and temperature,
* and the gain only has to absorb what the copies do not match. The loads carry no
* cascode: under one VSG there is no room for it at ff, 125 C, and at L=40 the unit's
* current moves only about 0.2% between its own VSD and a diode's.
* input pair, deep weak inversion so that the tail keeps its margin at ff, 125 C
XMAP DA RSENSE TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=5 ad=87 as=87 pd=600.58 ps=600.58
* matches XMAP
XMAN PBIAS E1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=5 ad=87 as=87 pd=600.58 ps=600.58
* load diode, unit copy
XMLDA MLD_1 DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load diode, lower half
XMLDB DA DA MLD_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load output, unit copy
XMLOA MLO_1 DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load output, lower half
XMLOB PBIAS DA MLO_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail, two copies of XMNB: two unit currents
XMTA TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail, second copy
XMTB TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Bias branch: one unit into the NBIAS diode. XMNR copies an input device at its current
* density, so XMNB's drain sits at the tail's voltage and the tail copies the unit without
* the 1.6% that DIBL gave at the diode's own VDS.
* bias unit, upper half
XMPBA MPB_1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias unit, lower half
XMPBB MPB_2 PBIAS MPB_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias unit cascode
XMPBC NBIAS PCAS MPB_2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input device copy on E1
XMNR NBIAS E1 NBD VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=5 ad=87 as=87 pd=600.58 ps=600.58
* 0.4 uA a square: the tail keeps 50 mV of margin at 125 C and code 127
XMNB NBD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias
* about 0.15 uA into the PCAS diode
XMNP PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
* The PCAS diode runs at about a quarter of the units' current density with L=80, so its
* VSG exceeds the cascode's VSG plus the unit's saturation voltage at every corner.
* PCAS diode, first of four
XMPCA MPC_1 PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PCAS diode, second
XMPCB MPC_2 PCAS MPC_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PCAS diode, third
XMPCC MPC_3 PCAS MPC_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PCAS diode, fourth
XMPCD PCAS PCAS MPC_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* over-current clamp
* Far above the working current RTOP rises and PBIAS falls until the input pair leaves
* saturation and the amplifier loses control. This device then lifts PBIAS. At the working
* point its VGS stays at least 0.3 V under threshold, so it carries nothing.
XMCL VDD RTOP PBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* SXA is high while the core is off: XMSC lifts it with the supply ramp, the weak pull-up
* holds it, and XMS3 releases it as soon as the bias branch conducts. SXB is high while
* the string carries less than about 0.3 to 0.6 of its working current, which the
* comparator sees as RTOP below E1 less 0.43 dVBE (its pair is ratioed 2:1). Either one
* pulls PBIAS down, and SXA pulls PCAS down too, because the cascoded bias unit
* cannot start NBIAS and PCAS by itself.
* L=160, gate at NBIAS: under 35 nA once the core runs
XMS2A MS2_1 NBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, second of eight
XMS2B MS2_2 NBIAS MS2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, third
XMS2C MS2_3 NBIAS MS2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, fourth
XMS2D MS2_4 NBIAS MS2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, fifth
XMS2E MS2_5 NBIAS MS2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, sixth
XMS2F MS2_6 NBIAS MS2_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, seventh
XMS2G MS2_7 NBIAS MS2_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, eighth
XMS2H SXA NBIAS MS2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* w=0.42 l=1: releases at a few percent of the working current
XMS3 SXA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, about 0.1 pF: 18 nA of lift on a 10 us ramp
XMSC VDD SXA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* comparator, RTOP side, twice the E1 side
XMSA SXB RTOP SCT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* comparator, E1 side
XMSB SXD E1 SCT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* comparator load diode
XMSP SXD SXD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator load output
XMSQ SXB SXD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator tail, 1.5% of the unit current
XMST SCT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* SXB only falls to the comparator's tail node, about 0.3 V, where a kick device still
* conducts at ff, 125 C, so two inverters square it up before XMS5.
* first inverter
XMSIN SXN SXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first inverter, pull-up
XMSIP SXN SXB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter
XMSJN SXK SXN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter, pull-up
XMSJP SXK SXN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=2: pulls PBIAS down by a few uA, regular Vt so it leaks nothing once off
XMS1 PBIAS SXA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XMS1, on PCAS
XMS4 PCAS SXA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XMS1, from the comparator
XMS5 PBIAS SXK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ptat_core
