* Leytherm temperature sensor, top level
.subckt leytherm VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 OUT
xptat VDD VSS PBIAS PCAS RTOP RSENSE RBOT ptat_core
xtrim RTOP RSENSE RBOT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VDD VSS trim_resistor
xcore VDD VSS PBIAS PCAS VC VL VH UP UPB leytherm_core
xint VC VSS integrator
xdiv VREF VH VL VSS divider
xbuf UP OUT VDD VSS out_buffer
.ends leytherm
