* integrator: 1.2 pF MIM from VC to VSS
.subckt integrator VC VSS
* six unit cells of 200 fF (2 fF/um2 x 10 um squared with the model's 0.15 um edge), so the
* array can be laid out as a common 3x2 block. 1.2 pF puts the extracted macro at 500 kHz at
* tt, 27 C: with the extracted comparator's lag the period is about 0.78 us plus 0.255 us for
* each 250 fF (osc at tt with five and four 250 fF units gave 485.9 and 552.0 kHz)
XC0 VC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC4 VC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC5 VC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends integrator
