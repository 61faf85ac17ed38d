* Reduced PTAT core for the loop-break tests: three drains on PBIAS, two gates on it
.subckt ptat_core_spare VDD VSS PBIAS
XSPARE PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ptat_core_spare

.subckt ptat_core VDD VSS PBIAS PCAS RTOP RSENSE RBOT
XMP1 D1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 D2   PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* amplifier output pair
XMAN PBIAS E1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=10 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmloc  pbias  DA MLO_2 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* start-up pull-down
XMS1 PBIAS SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRT0 TAIL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=234
.ends ptat_core

.subckt trim_resistor RTOP RSENSE RBOT
XMT PBIAS G RBOT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_resistor
