* First integrator common-mode feedback

* CMC is the gate of a diode-connected NMOS that the ota1 sinks mirror 1:1.
* CMC falls when the output common mode rises above VDD/2.

.subckt cmfb1 OUTP OUTN CMC IB VDD VSS

* bias input
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at gm/ID 16, L 0.5, nfet_01v8 tt table
XMTAIL tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA, with a low saturation voltage, because the pair sources sit near 0.2 V

* output sense
XRSENSEP OUTP sense VSS sky130_fd_pr__res_high_po w=0.35 l=251 $ 250 kOhm, light load on the outputs
XRSENSEN OUTN sense VSS sky130_fd_pr__res_high_po w=0.35 l=251 $ matched to XRSENSEP
XCSENSEP OUTP sense sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, bypasses the sense resistors to remove their pole with the pair gate
XCSENSEN OUTN sense sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF

* VDD/2 reference
XRREFTOP VDD reference VSS sky130_fd_pr__res_high_po w=0.35 l=402 $ 400 kOhm, 2.3 uA divider
XRREFBOTTOM reference VSS VSS sky130_fd_pr__res_high_po w=0.35 l=402 $ matched to XRREFTOP
XCREFERENCE reference VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, filters divider noise

* error amplifier
XMSENSE sense_drain sense tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at gm/ID 18, L 1, nfet_01v8 tt table
XMREFERENCE reference_drain reference tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XMSENSE
XMLOADSENSE sense_drain sense_drain VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, keeps both drains at the same voltage
XMLOADREFERENCE reference_drain reference_drain VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMLOADSENSE
XMMIRROR CMC reference_drain VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 x the reference branch, 20 uA into CMC
XMCMC CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as each ota1 sink

.ends cmfb1
