* Second integrator network

.subckt integrator2_network INP INN FBP FBN SUMP SUMN OUTP OUTN RESP RESN RESET VDD VSS

* Input resistors from the first integrator, 25k
XR2P INP SUMP VSS sky130_fd_pr__res_high_po w=1 l=75.8
XR2N INN SUMN VSS sky130_fd_pr__res_high_po w=1 l=75.8

* Bridge feedback, 120k
* Rfb2 is 120k rather than 160k, because k2/k1 of 1.6 nominal falls to 1.2 at fast_hot
* (c1 rises with RC) and the loop then loses 5 dB in the band.
XRFB2P FBP SUMP VSS sky130_fd_pr__res_high_po w=1 l=368.3
XRFB2N FBN SUMN VSS sky130_fd_pr__res_high_po w=1 l=368.3

* Integrating capacitors, 6.6 pF per side in three 2.2 pF units
* C2 is 6.6 pF, not 4.4 pF, to keep the full-scale swing inside the rails at fast_hot.
XC2P0 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
XC2P1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
XC2P2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
XC2N0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
XC2N1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
XC2N2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3

* Resonator T-network, 1.41 MOhm effective into the first summing nodes
XRRAP OUTN MIDP VSS sky130_fd_pr__res_high_po w=1 l=152.8
XRRBP MIDP RESP VSS sky130_fd_pr__res_high_po w=1 l=152.8
XRRAN OUTP MIDN VSS sky130_fd_pr__res_high_po w=1 l=152.8
XRRBN MIDN RESN VSS sky130_fd_pr__res_high_po w=1 l=152.8
XRRS MIDP MIDN VSS sky130_fd_pr__res_high_po w=1 l=10.6

* Reset switches, one across each capacitor
XMRSTINVN RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTINVP RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRSTPN SUMP RESET OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTPP SUMP RESETB OUTN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSTNN SUMN RESET OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTNP SUMN RESETB OUTP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire estimates
Cwire_sump SUMP VSS 20f
Cwire_sumn SUMN VSS 20f
Cwire_outp OUTP VSS 30f
Cwire_outn OUTN VSS 30f
Cwire_midp MIDP VSS 5f
Cwire_midn MIDN VSS 5f

.ends integrator2_network
