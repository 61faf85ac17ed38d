* Schmitt trigger: VL and VH threshold-compensated inverters, their own bias branch and the phase latch

.subckt schmitt VDD VSS VC VL VH PBIAS PCAS UP UPB VGLD VGL RLD RL VGHD VGH RHD RH
xbias VDD VSS PBIAS PCAS IBL IBH comparator_bias
xlow VDD VSS VC VL IBL SETL VGLD VGL RLD RL threshold_low
xhigh VDD VSS VC VH IBH RESETH VGHD VGH RHD RH threshold_high
xlatch VDD VSS SETL RESETH UP UPB sr_latch
.ends schmitt
