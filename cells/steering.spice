* charge steering: cascoded PTAT source and sink, switched between VC and dump nodes
.subckt steering VDD VSS PBIAS PCAS UP UPB VC VH

* Every PMOS copy is the core's unit: two pfet_01v8_lvt w=6 l=20 in series at PBIAS with
* the w=10 l=1 cascode at PCAS, so each carries the core current at the core's VSD.

* sink bias, a unit into the wide-swing NMOS diode
* unit, upper half
XMPBA NB1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit, lower half
XMPBB NB2 PBIAS NB1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit cascode
XMPBC NBIAS PCAS NB2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the cascode puts XMNB at the sink's VDS
XMNBC NBIAS NCAS NBM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=4: low lambda, sink matching
XMNB NBM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode bias, a strongly inverted diode above VSS
* unit, upper half
XMPNA NC1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit, lower half
XMPNB NC2 PBIAS NC1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit cascode
XMPNC NCAS PCAS NC2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 1/4: sink VDS near 0.2 V, room at VL
XMNN NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT source
* unit, upper half
XMPSA PS1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit, lower half
XMPSB PS2 PBIAS PS1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit cascode: its drain shares charge with VC at each flip
XMPSC PO PCAS PS2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PTAT sink
* matches XMNB
XMNS NS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* small lvt cascode: little charge at each flip, and room at VL
XMNC NO NCAS NS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches, minimum size to keep the charge shared at each flip small
* source to VC while UP
XMSPC VC UPB PO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source to its dump otherwise
XMSPD DUMPP UP PO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink from VC while not UP
XMSNC VC UPB NO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink from its dump otherwise
XMSND DUMPN UP NO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dump nodes sit near the threshold at which their current returns to VC, and neither
* follows VDD. The sink's dump is a native follower of VH, so its level is set by the tap
* and not by the supply; only its gate touches VH.
* lvt diode: VGS near VL
XMDP DUMPP DUMPP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* native: source a little under VH (no model bin at l=1 below w=10)
XMDN VDD VH DUMPN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends steering
