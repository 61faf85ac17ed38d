* charge steering: cascoded PTAT source and sink, switched between VC and held dump nodes
.subckt steering VDD VSS PBIAS PCAS UP UPB VC VL VH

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
* 360 um2 a side: the sink mirror runs near weak inversion, and at w=10 l=4 its mismatch
* set 2.2% sigma of sink current, the largest share of the untrimmed spread
XMNB NBM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58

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
* unit cascode
XMPSC PO PCAS PS2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PTAT sink
* matches XMNB
XMNS NS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
* small lvt cascode: little charge at each flip, and room at VL
XMNC NO NCAS NS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering switches. All four are minimum lvt NMOS: at 0.4 to 0.8 V they keep at least
* 0.2 V of overdrive at ss, -40 C, 1.62 V, so PO and NO sit within millivolts of the node
* they are steered to, and the dump and VC paths drop the same voltage.
* source to VC while UP
XMSPC PO UP VC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source to its dump otherwise
XMSPD PO UPB DUMPP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink from VC while not UP
XMSNC VC UPB NO VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink from its dump otherwise
XMSND DUMPN UP NO VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dump nodes. The source returns to VC at the VL flip and the sink at the VH flip, so each
* dump is held at that tap by a follower amplifier: PO and NO then sit where VC will be
* when they are switched to it, at every corner and supply. The taps see only gates.

* follower bias, a fifth of a unit into its own diode
* fifth-width unit, upper half
XMFBA FB1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* fifth-width unit, lower half
XMFBB FB2 PBIAS FB1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* fifth-width cascode
XMFBC FBN PCAS FB2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode, L=8 for the tail copies below
XMFBN FBN FBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling, so the followers' tails do not move with the dump steps
XCFB FBN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* source dump follower at VL: PMOS pair, NMOS mirror, NMOS output sink
* tail, fifth-width unit at PBIAS: about 0.16 uA
XMDTA DT1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* tail, lower half
XMDTB DTP PBIAS DT1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pair, regular Vt: the inputs at 0.4 V leave room for the mirror below
XMDPA DGP VL DTP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, the follower's own input
XMDPB DMP DUMPP DTP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror diode on the feedback side, so the tap side is the output
XMDMB DMP DMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XMDMA DGP DMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output sink, sized to take 1.2 uA with its gate well above the mirror's floor
XMDS DUMPP DGP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* standing current, so the sink never turns off between dumps
XMDSB DUMPP PBIAS DSB VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* standing current, upper half
XMDSA DSB PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Miller compensation across the output sink, with a nulling resistor above 1/gm of the
* sink at its standing current so the zero stays in the left half plane
XCDP DGP DPZ sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRDP DPZ DUMPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=70

* sink dump follower at VH: NMOS pair, PMOS mirror, PMOS output source
* tail from the follower diode
XMNTL NTL FBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair, lvt: the inputs at 0.8 V keep the tail above 0.2 V at ss, -40 C
XMNPA NGP VH NTL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, the follower's own input
XMNPB NMP DUMPN NTL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror diode on the feedback side
XMNMB NMP NMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XMNMA NGP NMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output source, sized to give 1.2 uA with its gate well below the mirror's ceiling
XMNS2 DUMPN NGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* standing current, so the source never turns off between dumps
XMNSB DUMPN FBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation across the output source, nulling resistor as above
XCDN NGP DNZ sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRDN DNZ DUMPN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=70
.ends steering
