* threshold divider: VH = 2/3 VREF, VL = 1/3 VREF
.subckt divider VREF VH VL VSS
* Each leg is four equal 117 um segments of res_high_po (w=0.35), about 470 kOhm a leg at
* nominal sheet. The total stays above 1.2 MOhm at the low res corner, so VREF never
* supplies more than 1 uA. Identical segments keep the three legs matched (about 0.17%
* sigma a leg from the kit's res_high_po coefficient).

* top leg, VREF to VH
XRT0 VREF NT1 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRT1 NT1 NT2 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRT2 NT2 NT3 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRT3 NT3 VH VSS sky130_fd_pr__res_high_po w=0.35 l=117

* middle leg, VH to VL
XRM0 VH NM1 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRM1 NM1 NM2 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRM2 NM2 NM3 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRM3 NM3 VL VSS sky130_fd_pr__res_high_po w=0.35 l=117

* bottom leg, VL to VSS
XRB0 VL NB1 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRB1 NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRB2 NB2 NB3 VSS sky130_fd_pr__res_high_po w=0.35 l=117
XRB3 NB3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=117
.ends divider
