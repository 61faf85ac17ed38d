* drawn core: comparator and charge steering
.subckt leytherm_core VDD VSS PBIAS PCAS VC VL VH UP UPB
* replica loops close here, VGLD to VGL and VGHD to VGH
xschmitt VDD VSS VC VL VH PBIAS UP UPB VGL VGL VGH VGH schmitt
xsteering VDD VSS PBIAS PCAS UP UPB VC VH steering
.ends leytherm_core
