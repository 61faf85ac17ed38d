* ptat_core: deltaVBE/R core, an error amplifier holds the 1x emitter and RTOP equal
.subckt ptat_core VDD VSS PBIAS PCAS RTOP RBOT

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
* same cascode as XMC1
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
* The inputs sit at 0.47 to 0.8 V, so the pair is NMOS lvt with its tail above VSS.
* Its output is PBIAS itself, and the gates there set the dominant pole.
* 2400 um2 each, weak inversion: offset sigma about 0.18 mV with the load
XMAP DA RTOP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=10 ad=69.6 as=69.6 pd=480.58 ps=480.58
* matches XMAP
XMAN PBIAS E1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=10 ad=69.6 as=69.6 pd=480.58 ps=480.58

* Load mirror at the units' current density, so both load drains sit at the
* units' VSG at every corner and the amplifier has no systematic offset.
* L=60 in three pieces: load mismatch under 0.1 mV at the input
XMLDA MLD_1 DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* load diode, middle
XMLDB MLD_2 DA MLD_1 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* load diode, bottom
XMLDC DA DA MLD_2 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* load output, top, matches XMLDA
XMLOA MLO_1 DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* load output, middle
XMLOB MLO_2 DA MLO_1 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* load output, bottom
XMLOC PBIAS DA MLO_2 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Resistor tail. Its current follows the input common mode and not the core current,
* so the amplifier keeps its slew rate while the core current is still low at start-up.
* res_high_po, about 235 kOhm in all: 1.1 uA at tt
XRT0 TAIL RT_1 VSS sky130_fd_pr__res_high_po w=0.35 l=117
* second half of the tail resistor
XRT1 RT_1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=117

* bias branch, half a unit
* half-width unit, upper half
XMPBA MPB_1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half-width unit, lower half
XMPBB NBIAS PBIAS MPB_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* L=8: the cascode bias copy tracks it
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* about 0.15 uA into the PCAS diode
XMNP PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
* The PCAS diode runs at about twice the units' current density with L=80, so its VSG
* exceeds the cascode's VSG plus the unit's saturation voltage at every corner.
* PCAS diode, first of four
XMPCA MPC_1 PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PCAS diode, second
XMPCB MPC_2 PCAS MPC_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PCAS diode, third
XMPCC MPC_3 PCAS MPC_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PCAS diode, fourth
XMPCD PCAS PCAS MPC_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* While NBIAS is low, SX follows VDD through XMSC and the weak pull-up, and XMS1
* pulls PBIAS down. Once the bias branch conducts, XMS3 holds SX low.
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
XMS2H SX NBIAS MS2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* w=0.42 l=1: releases once NBIAS passes its threshold, before the overshoot grows
XMS3 SX NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, about 0.8 pF, lifts SX during the supply ramp
XMSC VDD SX VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* L=2: pulls PBIAS down by a few uA, regular Vt so it leaks nothing once off
XMS1 PBIAS SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Leakage compensation. The tap switches of the trim resistor (both terminals of all
* 128 gates) leak from the string at 125 C and starve the 8x emitters. These dummies
* hold the same junctions on the 1x emitter, so both emitters lose the same current.
* Each is 128 switches merged (w, ad, as, pd, ps times 128) with drain and source both
* on E1, which keeps the split between gate-edge and field-edge sidewall of the real
* switches and lets no channel current flow.
* 128 x nfet_01v8_lvt w=72 l=0.15, gate off
XDN E1 VSS E1 VSS sky130_fd_pr__nfet_01v8_lvt w=9216 l=0.15 nf=128 ad=2672.64 as=2672.64 pd=18506.24 ps=18506.24
* 128 x pfet_01v8_lvt w=8 l=0.35, gate off
XDP E1 VDD E1 VDD sky130_fd_pr__pfet_01v8_lvt w=1024 l=0.35 nf=128 ad=296.96 as=296.96 pd=2122.24 ps=2122.24

.ends ptat_core
