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
XMTA TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, second copy
XMTB TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bias branch: one unit into the NBIAS diode. XMNR copies an input device at its current
* density, so XMNB's drain sits near the tail's voltage. The NBIAS devices are short,
* because NBIAS must follow the bias unit within a microsecond at start-up, and a tail a
* few percent off two units moves E1 minus RSENSE by well under a microvolt.
* bias unit, upper half
XMPBA MPB_1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias unit, lower half
XMPBB MPB_2 PBIAS MPB_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias unit cascode
XMPBC NBIAS PCAS MPB_2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input device copy on E1
XMNR NBIAS E1 NBD VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=5 ad=87 as=87 pd=600.58 ps=600.58
* About 10 pF on E1. The loop senses RSENSE minus E1, and a fast E1 leaves a negative
* term at high frequency, so E1 is made slower than RSENSE to turn it into phase lead.
XMCE VDD E1 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 0.4 uA a square: the tail keeps 50 mV of margin at 125 C and code 127
XMNB NBD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias
* about 0.15 uA into the PCAS diode
XMNP PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=4 ad=0.551 as=0.551 pd=4.38 ps=4.38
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
* While SXK is high the core is held on a start diode instead of the amplifier: XMSPD
* (two units' W/L) takes the sink current of XMSI1 and XMSI2 and sets PBIAS for about
* the working current, XMS4 holds the cascodes on, and equal currents into E1 and RBOT
* charge the two emitters together, which keeps the amplifier near balance when it takes
* over. SXA is lifted by the supply ramp and the weak pull-up, and falls once a small
* copy of the unit current, seen through XMSDN, outweighs that pull-up (at 25 to 80% of
* the working current).
* L=320 pull-up, under 20 nA once the core runs
XMS2A MS2_1 NBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, second of sixteen
XMS2B MS2_2 NBIAS MS2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, third of sixteen
XMS2C MS2_3 NBIAS MS2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, fourth of sixteen
XMS2D MS2_4 NBIAS MS2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, fifth of sixteen
XMS2E MS2_5 NBIAS MS2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, sixth of sixteen
XMS2F MS2_6 NBIAS MS2_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, seventh of sixteen
XMS2G MS2_7 NBIAS MS2_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, eighth of sixteen
XMS2H MS2_8 NBIAS MS2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, ninth of sixteen
XMS2I MS2_9 NBIAS MS2_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, tenth of sixteen
XMS2J MS2_10 NBIAS MS2_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, eleventh of sixteen
XMS2K MS2_11 NBIAS MS2_10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, twelfth of sixteen
XMS2L MS2_12 NBIAS MS2_11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, thirteenth of sixteen
XMS2M MS2_13 NBIAS MS2_12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, fourteenth of sixteen
XMS2N MS2_14 NBIAS MS2_13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, fifteenth of sixteen
XMS2O MS2_15 NBIAS MS2_14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, sixteenth of sixteen
XMS2P SXA NBIAS MS2_15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, about 0.1 pF: lifts SXA with the supply ramp
XMSC VDD SXA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit copy at 2.3% of its current, first of six
XMSD1 MSD_1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit copy, second of six
XMSD2 MSD_2 PBIAS MSD_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit copy, third of six
XMSD3 MSD_3 PBIAS MSD_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit copy, fourth of six
XMSD4 MSD_4 PBIAS MSD_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit copy, fifth of six
XMSD5 MSD_5 PBIAS MSD_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit copy, sixth of six
XMSD6 SD PBIAS MSD_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector diode
XMSDN SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four times the diode: trips at a quarter of the pull-up over the copy
XMS3 SXA SD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=4 ps=4
* inverter, squares SXA
XMSIN SXN SXA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter pull-up
XMSIP SXN SXA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter
XMSJN SXK SXN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter pull-up
XMSJP SXK SXN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start diode, W/L of two units on 30 um2
XMSPD DD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
* closes the start diode
XMSW DD SXK PBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sink, about 1 uA (ss) to 2 uA (ff). Two l=16 devices, because nfet_01v8 w=0.42 l=20
* stops the ss, -40 C transient at its first time point.
XMSI1 PBIAS SXK MSI_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink, lower half
XMSI2 MSI_1 SXK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the cascodes on while the bias branch starts
XMS4 PCAS SXK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* E1 charge current, matched by XMSF
XMSE VDD SXK E1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RBOT charge current
XMSF VDD SXK RBOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ptat_core
