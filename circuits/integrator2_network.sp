* Second integrator network

.subckt integrator2_network INP INN FBP FBN SUMP SUMN OUTP OUTN RESP RESN RESET VDD VSS

* Input resistors from the first integrator, 16.7k, scaled with C1
XR2P INP SUMP VSS sky130_fd_pr__res_high_po w=1 l=50.5
XR2N INN SUMN VSS sky130_fd_pr__res_high_po w=1 l=50.5

* Bridge feedback, 120k
* Rfb2 is 120k rather than 160k, because k2/k1 of 1.6 nominal falls to 1.2 at fast_hot
* (c1 rises with RC) and the loop then loses 5 dB in the band.
XRFB2P FBP SUMP VSS sky130_fd_pr__res_high_po w=1 l=368.3
XRFB2N FBN SUMN VSS sky130_fd_pr__res_high_po w=1 l=368.3

* Integrating capacitors, 8.6 pF per side in three 2.86 pF units
* C2 is 8.6 pF, not 4.4 pF, with the resonator scaled to match, to keep the full-scale
* swing inside the OTA's output range at fast_hot.
XC2P0 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2P1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2P2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2N0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2N1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2N2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* Resonator T-network, 1.08 MOhm effective into the first summing nodes
XRRAP OUTN MIDP VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRBP MIDP RESP VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRAN OUTP MIDN VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRBN MIDN RESN VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRS MIDP MIDN VSS sky130_fd_pr__res_high_po w=1 l=8.15

* Reset switches, one across each capacitor, low threshold as in the first integrator
XMRSTINVN RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTINVP RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTPN SUMP RESET OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ under 1.4 kOhm at slow_cold, 12 ns against 8.6 pF
XMRSTPP SUMP RESETB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRSTNN SUMN RESET OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRSTNP SUMN RESETB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Wire estimates
Cwire_sump SUMP VSS 20f
Cwire_sumn SUMN VSS 20f
Cwire_outp OUTP VSS 30f
Cwire_outn OUTN VSS 30f
Cwire_midp MIDP VSS 5f
Cwire_midn MIDN VSS 5f

.ends integrator2_network
