* Leg level shifter

* PG and NG are the VDDH-domain gate signals of one leg, both low while IN is
* high. Both come from the one shifter node, and the driver makes them break
* before they make.

.subckt level_shifter IN PG NG VDD VDDH VSS

* input drive, VDD domain
XMIN1 inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP1 inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 ina inb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP2 ina inb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled shifter
* Its slow edge sets most of the leg's pulse-width mismatch in FORCE, so the
* devices are wide for matching and fast edges.
XMSN1 shiftb ina VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.8 V gate drive, three times the PMOS current
XMSN2 shift inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched
XMSP1 shiftb shift VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sigma of current near 3 % for about 10 ps
XMSP2 shift shiftb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched

* VDDH-domain hold
* The sense node stays high while VDD is absent and pulls the shifter to the
* low state. The capacitor lifts it at once when VDDH ramps, and the long
* pull-down releases it tens of ns after VDD arrives, when the input gates
* pass valid levels.
XMHP sense VDD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 uA
XMHN sense VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5 uA at VDD 1.8 V, slow release
XCHOLD sense VDDH sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XMHBN1 holdb sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBP1 holdb sense VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBN2 hold holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBP2 hold holdb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOLD shift hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ overrides the cross-coupled PMOS

* gate signal buffers
XMPGN PG shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the driver's NOR, about 60 fF
XMPGP PG shift VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMNGN NG shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the driver's NAND, about 30 fF
XMNGP NG shift VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
Cwire_ina ina VSS 2f
Cwire_inb inb VSS 2f
Cwire_shift shift VSS 3f
Cwire_shiftb shiftb VSS 2f

.ends level_shifter
