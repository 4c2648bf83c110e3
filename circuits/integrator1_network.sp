* First integrator network

.subckt integrator1_network INP INN FBP FBN SUMP SUMN OUTP OUTN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND FULL TUNE2 TUNE1 TUNE0 IB VDD VSS

* Input resistors, 19k plus the 1k source gives the 20k of the gain of 2
XRINP INP SUMP VSS sky130_fd_pr__res_high_po w=1 l=57.3
XRINN INN SUMN VSS sky130_fd_pr__res_high_po w=1 l=57.3

* Bridge feedback, 40k
XRFBP FBP SUMP VSS sky130_fd_pr__res_high_po w=1 l=122
XRFBN FBN SUMN VSS sky130_fd_pr__res_high_po w=1 l=122

* Integrating capacitor bank, 12 FULL + 4 TUNE2 + 2 TUNE1 + 1 TUNE0 units of 1.4 pF per side
* FULL with TUNE at 3 gives 15 units, the 21 pF that keeps the fast_hot swing within the
* OTA's output range. A search step integrates on the three tuned units alone.
XC1PF0 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF1 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF2 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF3 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF4 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF5 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF6 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF7 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF8 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF9 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF10 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PF11 SUMP CPF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT2_0 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT2_1 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT2_2 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT2_3 SUMP CP2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT1_0 SUMP CP1 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT1_1 SUMP CP1 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1PT0_0 SUMP CP0 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF0 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF1 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF2 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF3 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF4 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF5 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF6 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF7 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF8 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF9 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF10 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NF11 SUMN CNF sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT2_0 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT2_1 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT2_2 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT2_3 SUMN CN2 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT1_0 SUMN CN1 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT1_1 SUMN CN1 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45
XC1NT0_0 SUMN CN0 sky130_fd_pr__cap_mim_m3_1 w=26.45 l=26.45

* Bank switches, low-threshold transmission gates on the OTA output side
* At ss, -40 C and VDD 1.71 V with the output at 0.9 V, 1 um of NMOS gives about 15 kOhm at
* l = 0.15 and 1 um of PMOS about 24 kOhm at l = 0.35. The NMOS carries two thirds of each
* switch, because the switches' gate and junction capacitance loads the OTA output and a
* balanced gate there cost about 5 degrees of phase margin at fast_hot.
XMSFPN0 CPF FULL OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ 54 ohm against 59 for 16.8 pF, 0.91 ns
XMSFPN1 CPF FULL OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ two devices, because the models stop at 100 um
XMSFPP CPF FULLB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
XMSFNN0 CNF FULL OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ matched
XMSFNN1 CNF FULL OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
XMSFNP CNF FULLB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
XMST2PN CP2 TUNE2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 164 ohm against 177 for 5.6 pF
XMST2PP CP2 TUNE2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMST2NN CN2 TUNE2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ matched
XMST2NP CN2 TUNE2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMST1PN CP1 TUNE1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 332 ohm against 354 for 2.8 pF
XMST1PP CP1 TUNE1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMST1NN CN1 TUNE1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ matched
XMST1NP CN1 TUNE1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMST0PN CP0 TUNE0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 658 ohm against 708 for 1.4 pF
XMST0PP CP0 TUNE0B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMST0NN CN0 TUNE0 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ matched
XMST0NP CN0 TUNE0B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58

* Switch gate inverters
XMIFN FULLB FULL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 200 um of PMOS gate within a few ns at each search step
XMIFP FULLB FULL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIT2N TUNE2B TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static between calibrations
XMIT2P TUNE2B TUNE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT1N TUNE1B TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT1P TUNE1B TUNE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT0N TUNE0B TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT0P TUNE0B TUNE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Reset switches
* Each switch shorts one side of the bank, so in reset the OTA works as a follower with
* every internal node at its operating point. Low-threshold devices are used because a
* standard-threshold gate near 1 V is almost off at ss, -40 C and VDD 1.71 V (320 kOhm um).
XMRSTINVN RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the two 24 um switch gates
XMRSTINVP RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSTPN SUMP RESET OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ under 700 ohm at slow_cold, 15 ns against 21 pF
XMRSTPP SUMP RESETB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMRSTNN SUMN RESET OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched
XMRSTNP SUMN RESETB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Trim reference, 2 uA into 40 units for a 50 nA LSB unit
XMREF0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the bit unit's geometry, so both see one narrow-width threshold shift
XMREF1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF6 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF7 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF9 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF10 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF11 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF12 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF13 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF14 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF15 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF16 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF17 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF18 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF19 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF20 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF21 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF22 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF23 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF24 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF25 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF26 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF27 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF28 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF29 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF30 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF31 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF32 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF33 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF34 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF35 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF36 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF37 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF38 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF39 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate filter, 20k against the unit gates, so summing-node kicks stay off the reference
XRGATE IB GREF VSS sky130_fd_pr__res_high_po w=1 l=60.4

* Trim bits, binary weighted
* Each bit is 2^k separate units, as drawn. A single wide device would miss the units'
* narrow-width threshold shift, and copies made with m would share one mismatch draw.
XMU0 D0 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA LSB, 1 mV at the input through 20k
XMU1_0 D1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 D1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_0 D2 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 D2 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 D2 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 D2 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_0 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 D3 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_0 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_1 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 D4 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Half-LSB unit, twice the length of a unit
XMUH DH GREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit inverters
XMI4N T4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P T4B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3N T3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P T3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P T2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P T1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0N T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIHN RDB ROUND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIHP RDB ROUND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMISN SGB SIGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMISP SGB SIGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Bit steering, to the trim bus when set and to VDD when clear
XMS4 D4 TRIM4 BUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 D4 T4B VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 D3 TRIM3 BUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 D3 T3B VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 D2 TRIM2 BUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 D2 T2B VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 D1 TRIM1 BUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 D1 T1B VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0 D0 TRIM0 BUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0 D0 T0B VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH DH ROUND HBUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDH DH RDB VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sign steering
* SIGN high sinks the trim current from SUMP, which moves the decision towards COMP low.
* The half-LSB unit goes to the other side, so a search tests against half an LSB less.
XMBP BUS SIGN SUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN BUS SGB SUMN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP HBUS SGB SUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN HBUS SIGN SUMN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends integrator1_network
