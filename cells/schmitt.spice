* Schmitt trigger: VL and VH threshold-compensated inverters, their own bias branch and the phase latch

.subckt schmitt VDD VSS VC VL VH PBIAS PCAS UP UPB VGLD VGL VGHD VGH
xbias VDD VSS PBIAS PCAS IBL IBH comparator_bias
xlow VDD VSS VC VL IBL SETL VGLD VGL threshold_low
xhigh VDD VSS VC VH IBH RESETH VGHD VGH threshold_high
xlatch VDD VSS SETL RESETH UP UPB sr_latch
.ends schmitt
