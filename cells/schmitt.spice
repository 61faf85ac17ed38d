* Threshold-compensated Schmitt trigger, replica-biased at VL and VH
.subckt schmitt VDD VSS VC VL VH PBIAS UP UPB VGLD VGL VGHD VGH

* nmos bias
xnb_srcA xnb_src_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit bias copy
xnb_srcB nbias PBIAS xnb_src_mid VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, lower half
xnb_dio nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ long for matched follower currents

* input followers
xfvcf0 VDD VC vcf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ native W10 L0.5 is the only wide bin, four in parallel for matching
xfvcf1 VDD VC vcf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfvcf2 VDD VC vcf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfvcf3 VDD VC vcf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbvcf vcf nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copy of the nbias diode
xfvlf0 VDD VL vlf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ native W10 L0.5 is the only wide bin, four in parallel for matching
xfvlf1 VDD VL vlf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfvlf2 VDD VL vlf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfvlf3 VDD VL vlf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbvlf vlf nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copy of the nbias diode
xfvhf0 VDD VH vhf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ native W10 L0.5 is the only wide bin, four in parallel for matching
xfvhf1 VDD VH vhf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfvhf2 VDD VH vhf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfvhf3 VDD VH vhf VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbvhf vhf nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copy of the nbias diode

* replica L
xlr7 lr_p VGL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ M7, long: replica near 0.3 uA
xlr3 VGLD vlf lr_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ M3, one unit of M1
xlr4 VGLD vlf lr_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ M4, one unit of M2
xlr8 lr_n VGL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ M8, long: replica near 0.3 uA

* main inverter L, 4 units
* M5 gates follow the main output, not VGL, which holds the gain near 0.3. The output then stays within
* millivolts of VGL before the crossing, and at the crossing every unit still matches the replica.
xlm5_0 lm0_p outl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M5 unit, copy of M7
xlm1_0 outl vcf lm0_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M1 unit
xlm2_0 outl vcf lm0_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M2 unit
xlm6_0 lm0_n VGL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M6 unit, copy of M8
xlm5_1 lm1_p outl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M5 unit, copy of M7
xlm1_1 outl vcf lm1_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M1 unit
xlm2_1 outl vcf lm1_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M2 unit
xlm6_1 lm1_n VGL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M6 unit, copy of M8
xlm5_2 lm2_p outl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M5 unit, copy of M7
xlm1_2 outl vcf lm2_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M1 unit
xlm2_2 outl vcf lm2_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M2 unit
xlm6_2 lm2_n VGL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M6 unit, copy of M8
xlm5_3 lm3_p outl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M5 unit, copy of M7
xlm1_3 outl vcf lm3_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M1 unit
xlm2_3 outl vcf lm3_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M2 unit
xlm6_3 lm3_n VGL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M6 unit, copy of M8

* second stage L, main output against its own Vg
xls_tail0A xls_tail0_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit bias copy
xls_tail0B ls_t PBIAS xls_tail0_mid VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, lower half
xls_inp ls_m outl ls_t VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the main output
xls_inm ls_o VGL ls_t VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate load on the main output
xls_md ls_m ls_m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror, L=1 against Vt spread
xls_mo ls_o ls_m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror, L=1 against Vt spread

* gain stage L
xlc_n l_n ls_o VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ twice the mirror, at its trip point when balanced
xlc_pA xlc_p_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit copy, balances the stage at the unit current
xlc_pB l_n PBIAS xlc_p_mid VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, lower half

* replica H
xhr7 hr_p VGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ M7, long: replica near 0.3 uA
xhr3 VGHD vhf hr_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ M3, one unit of M1
xhr4 VGHD vhf hr_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ M4, one unit of M2
xhr8 hr_n VGH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ M8, long: replica near 0.3 uA

* main inverter H, 4 units
* M6 gates follow the main output, as M5 does for VL.
xhm5_0 hm0_p VGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M5 unit, copy of M7
xhm1_0 outh vcf hm0_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M1 unit
xhm2_0 outh vcf hm0_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M2 unit
xhm6_0 hm0_n outh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M6 unit, copy of M8
xhm5_1 hm1_p VGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M5 unit, copy of M7
xhm1_1 outh vcf hm1_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M1 unit
xhm2_1 outh vcf hm1_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M2 unit
xhm6_1 hm1_n outh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M6 unit, copy of M8
xhm5_2 hm2_p VGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M5 unit, copy of M7
xhm1_2 outh vcf hm2_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M1 unit
xhm2_2 outh vcf hm2_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M2 unit
xhm6_2 hm2_n outh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M6 unit, copy of M8
xhm5_3 hm3_p VGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M5 unit, copy of M7
xhm1_3 outh vcf hm3_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M1 unit
xhm2_3 outh vcf hm3_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ M2 unit
xhm6_3 hm3_n outh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M6 unit, copy of M8

* second stage H, main output against its own Vg
xhs_tail0A xhs_tail0_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit bias copy
xhs_tail0B hs_t PBIAS xhs_tail0_mid VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, lower half
xhs_inp hs_m VGH hs_t VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate load on the main output
xhs_inm hs_o outh hs_t VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the main output
xhs_md hs_m hs_m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror, L=1 against Vt spread
xhs_mo hs_o hs_m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror, L=1 against Vt spread

* gain stage H
xhc_n h_n hs_o VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ twice the mirror, at its trip point when balanced
xhc_pA xhc_p_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit copy, balances the stage at the unit current
xhc_pB h_n PBIAS xhc_p_mid VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, lower half

* nand latch
xq_pa q l_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_pb q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_na q l_n q_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_nb q_x qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_pa qb h_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_pb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_na qb h_n qb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_nb qb_x q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
xup_p UP qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_n UP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupb_p UPB q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupb_n UPB q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends schmitt
