* leytherm_core: comparator and charge steering, the drawn core
.subckt leytherm_core VDD VSS PBIAS PCAS VC VL VH UP UPB
* replica loops close here, VGLD to VGL and VGHD to VGH
xschmitt VDD VSS VC VL VH PBIAS PCAS UP UPB VGL VGL VGH VGH schmitt
xsteering VDD VSS PBIAS PCAS UP UPB VC VL VH steering
.ends leytherm_core
