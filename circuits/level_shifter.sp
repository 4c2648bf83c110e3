* Leg level shifter

* PG and NG are the VDDH-domain gate signals of one leg, both low while IN is
* high. NG falls before PG, and PG rises before NG, so the switches break
* before they make.

.subckt level_shifter IN PG NG VDD VDDH VSS

* input delay, VDD domain
* The loop coefficients assume about 10 ns from CLK to the bridge, and the gates
* alone give about 4 ns. A current-limited inverter into a MIM capacitor adds the
* rest with one slow, smooth edge.
XMDN1 slow IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 uA, 4 ns into the capacitor
XMDP1 slow IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ equal rise and fall
XCDELAY slow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XMDN2 ind slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 ind slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN3 inb ind VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP3 inb ind VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN4 ina inb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP4 ina inb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled shifter
XMSN1 shiftb ina VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.8 V gate drive must overcome the PMOS
XMSN2 shift inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched
XMSP1 shiftb shift VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak, about a fifth of the NMOS
XMSP2 shift shiftb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched

* VDDH-domain hold
* The sense node stays high while VDD is absent and pulls the shifter to the
* low state. The capacitor lifts it at once when VDDH ramps, and the long
* pull-down releases it tens of ns after VDD arrives, when the input chain
* passes valid levels.
XMHP sense VDD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 uA
XMHN sense VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5 uA at VDD 1.8 V, slow release
XCHOLD sense VDDH sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XMHBN1 holdb sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBP1 holdb sense VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBN2 hold holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBP2 hold holdb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOLD shift hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ overrides the input pair

* dead-time delay, VDDH domain
XMTN1 lateb shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current-limited, about 2.5 ns into the capacitor
XMTP1 lateb shift VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal rise and fall
XCDEAD lateb VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XMTN2 late lateb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2 late lateb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS gate, NAND of the prompt and late states
XMPGP1 PG shift VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPGP2 PG late VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPGN1 PG shift pgmid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPGN2 pgmid late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NMOS gate, NOR of the prompt and late states
XMNGP1 NG shift ngmid VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNGP2 ngmid late VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNGN1 NG shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMNGN2 NG late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* wire estimates
Cwire_ina ina VSS 2f
Cwire_inb inb VSS 2f
Cwire_shift shift VSS 3f
Cwire_shiftb shiftb VSS 2f
Cwire_late late VSS 2f

.ends level_shifter
