* Input short switch

.subckt input_switch INP INN SHORT VDD VSS

* Gate drive
XMINVN SHORTB SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP SHORTB SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Transmission gate, under 200 ohm at 0.9 V common mode at slow_cold
XMN INP SHORT INN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP INP SHORTB INN VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Wire estimates
Cwire_inp INP VSS 5f
Cwire_inn INN VSS 5f
Cwire_shortb SHORTB VSS 2f

.ends input_switch
