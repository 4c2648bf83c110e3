* Bridge leg multiplexer

* In operation leg A follows Q and leg B follows QB. With FORCE both legs
* follow CLKI, and with EN low both legs are low.

.subckt bridge_mux Q QB CLKI FORCE EN A B VDD VSS

* Decision delay
* The loop coefficients assume about 10 ns from CLK to the bridge, and the gates
* alone give about 3 ns. A current-limited inverter into a MIM capacitor adds
* the rest with one smooth edge. The delay sits in the operation path alone,
* because in FORCE the mismatch of such a stage would become a leg pulse-width
* difference, while in operation the loop shapes it.
XMQDN1 qslow Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 25 uA, 5 ns into the capacitor
XMQDP1 qslow Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ equal rise and fall
XCQ qslow VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 240 fF
XMQDN2 qd qslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQDP2 qd qslow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQBDN1 qbslow QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as for Q
XMQBDP1 qbslow QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XCQB qbslow VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 240 fF
XMQBDN2 qbd qbslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQBDP2 qbd qbslow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* operation select
XMSELN forceb FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELP forceb FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate the clock once for both legs, so that in FORCE the two legs see the same
* gate and the same load and their pulse widths match.
XMCP1 clockb CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2 clockb FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP3 clockb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN1 clockb CLKI clock1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMCN2 clock1 FORCE clock2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCN3 clock2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg A decision gate
XMAP1 qgate qd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2 qgate forceb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP3 qgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN1 qgate qd qgate1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMAN2 qgate1 forceb qgate2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMAN3 qgate2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg B decision gate
XMBP1 qbgate qbd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 qbgate forceb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP3 qbgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 qbgate qbd qbgate1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBN2 qbgate1 forceb qbgate2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBN3 qbgate2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg outputs
* When FORCE falls while CLKI and Q are high, a leg can drop for one gate delay.
XMOAP1 A qgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the shifter input, about 10 fF
XMOAP2 A clockb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOAN1 A qgate leg1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOAN2 leg1 clockb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOBP1 B qbgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOBP2 B clockb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOBN1 B qbgate leg2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOBN2 leg2 clockb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cwire_clockb clockb VSS 3f
Cwire_qgate qgate VSS 2f
Cwire_qd qd VSS 2f
Cwire_qbd qbd VSS 2f
Cwire_qbgate qbgate VSS 2f

.ends bridge_mux
