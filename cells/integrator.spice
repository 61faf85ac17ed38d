* integrator: 2 pF MIM from VC to VSS
.subckt integrator VC VSS
* eight unit cells of 250 fF (2 fF/um2 x 11.18 um squared with the model's 0.15 um edge)
* so the array can be laid out as a common 4x2 block
XC0 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC5 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC6 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC7 VC VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends integrator
