* Second integrator network

.subckt integrator2_network INP INN FBP FBN SUMP SUMN OUTP OUTN RESP RESN RESET TUNE2 TUNE1 TUNE0 VDD VSS

* Input resistors from the first integrator, 16.7k, scaled with C1
XR2P INP SUMP VSS sky130_fd_pr__res_high_po w=1 l=50.5
XR2N INN SUMN VSS sky130_fd_pr__res_high_po w=1 l=50.5

* Bridge feedback, 120k
* Rfb2 is 120k rather than 160k, because k2/k1 of 1.6 nominal falls to 1.2 at fast_hot
* (c1 rises with RC) and the loop then loses 5 dB in the band.
XRFB2P FBP SUMP VSS sky130_fd_pr__res_high_po w=1 l=368.3
XRFB2N FBN SUMN VSS sky130_fd_pr__res_high_po w=1 l=368.3

* Integrating capacitor bank, 12 fixed + 4 TUNE2 + 2 TUNE1 + 1 TUNE0 units of 0.582 pF per side
* TUNE at 3 gives 15 units, the 8.6 pF that keeps the full-scale swing inside the OTA's
* output range at fast_hot, with the resonator scaled to match. The fixed part has no
* switch, because only C1's size matters to the offset search.
XC2PF0 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF5 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF6 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF7 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF8 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF9 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF10 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PF11 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT2_0 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT2_1 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT2_2 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT2_3 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT1_0 SUMP CP1 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT1_1 SUMP CP1 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2PT0_0 SUMP CP0 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF5 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF6 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF7 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF8 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF9 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF10 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NF11 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT2_0 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT2_1 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT2_2 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT2_3 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT1_0 SUMN CN1 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT1_1 SUMN CN1 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91
XC2NT0_0 SUMN CN0 sky130_fd_pr__cap_mim_m3_1 w=16.91 l=16.91

* Bank switches, low-threshold transmission gates on the OTA output side
* Sized at ss, -40 C and VDD 1.71 V with the output at 0.9 V, so that each switch's
* on-resistance times its part stays under 1 ns. The NMOS carries two thirds of each
* switch, as in the first integrator's bank.
XMST2PN CP2 TUNE2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 383 ohm against 429 for 2.33 pF
XMST2PP CP2 TUNE2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMST2NN CN2 TUNE2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched
XMST2NP CN2 TUNE2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMST1PN CP1 TUNE1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 775 ohm against 859 for 1.16 pF
XMST1PP CP1 TUNE1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMST1NN CN1 TUNE1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matched
XMST1NP CN1 TUNE1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMST0PN CP0 TUNE0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.49 kOhm against 1.72 kOhm for 0.58 pF
XMST0PP CP0 TUNE0B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMST0NN CN0 TUNE0 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched
XMST0NP CN0 TUNE0B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch gate inverters
XMIT2N TUNE2B TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static between calibrations
XMIT2P TUNE2B TUNE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT1N TUNE1B TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT1P TUNE1B TUNE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT0N TUNE0B TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT0P TUNE0B TUNE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Resonator T-network, 1.08 MOhm effective into the first summing nodes
XRRAP OUTN MIDP VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRBP MIDP RESP VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRAN OUTP MIDN VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRBN MIDN RESN VSS sky130_fd_pr__res_high_po w=1 l=117.5
XRRS MIDP MIDN VSS sky130_fd_pr__res_high_po w=1 l=8.15

* Reset switches, one across each side of the bank, low threshold as in the first integrator
* A switched-out part keeps its charge until a reset finds it switched in, so TUNE must
* change only at the start of a reset.
XMRSTINVN RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTINVP RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTPN SUMP RESET OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ under 1.4 kOhm at slow_cold, 12 ns against 8.6 pF at code 3 and 16 ns at code 7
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
