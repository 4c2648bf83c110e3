* Second integrator

.include ota2.sp
.include cmfb2.sp
.include integrator2_network.sp

.subckt integrator2 INP INN FBP FBN SUMP SUMN OUTP OUTN RESP RESN RESET TUNE2 TUNE1 TUNE0 IB_OTA IB_CMFB VDD VSS
Xnetwork INP INN FBP FBN SUMP SUMN OUTP OUTN RESP RESN RESET TUNE2 TUNE1 TUNE0 VDD VSS integrator2_network
Xota SUMP SUMN OUTP OUTN CMC IB_OTA VDD VSS ota2
Xcmfb OUTP OUTN CMC IB_CMFB VDD VSS cmfb2
.ends integrator2
