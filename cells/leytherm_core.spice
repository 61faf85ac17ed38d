* leytherm_core: comparator and charge steering, the drawn core
.subckt leytherm_core VDD VSS PBIAS PCAS VC VL VH UP UPB
* each threshold's replica loop and second loop close here; replica_loop breaks them
xschmitt VDD VSS VC VL VH PBIAS PCAS UP UPB VGL VGL RL RL VGH VGH RH RH schmitt
xsteering VDD VSS PBIAS PCAS UP UPB VC VL VH steering
.ends leytherm_core
