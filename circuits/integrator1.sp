* First integrator

.include ota1.sp
.include cmfb1.sp
.include integrator1_network.sp

.subckt integrator1 INP INN FBP FBN SUMP SUMN OUTP OUTN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND FULL TUNE2 TUNE1 TUNE0 IB_OTA IB_CMFB IB_TRIM VDD VSS
Xnetwork INP INN FBP FBN SUMP SUMN OUTP OUTN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND FULL TUNE2 TUNE1 TUNE0 IB_TRIM VDD VSS integrator1_network
Xota SUMP SUMN OUTP OUTN CMC IB_OTA VDD VSS ota1
Xcmfb OUTP OUTN CMC IB_CMFB VDD VSS cmfb1
.ends integrator1
