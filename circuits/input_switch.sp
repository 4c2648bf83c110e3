* Input short switch

.subckt input_switch INP INN SHORT VDD VSS

* Gate drive
XMINVN SHORTB SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.3 pF of switch gate
XMINVP SHORTB SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Transmission gate, under 200 ohm at 0.9 V common mode at slow_cold
* Low-threshold devices, because a standard-threshold gate at 0.9 V is almost off at ss,
* -40 C and VDD 1.71 V.
XMN INP SHORT INN VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=0.35 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMP INP SHORTB INN VDD sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 ad=24.36 as=24.36 pd=168.6 ps=168.6

* Wire estimates
Cwire_inp INP VSS 5f
Cwire_inn INN VSS 5f
Cwire_shortb SHORTB VSS 2f

.ends input_switch
