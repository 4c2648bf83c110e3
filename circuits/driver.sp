* Bridge gate driver

.subckt driver PG NG GP GN VDDH VSS

* PMOS gate chain, about 3 pF at the end
XMP1N pgb PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1P pgb PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP2N GP pgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper 8, about 1 ns at the bridge gate
XMP2P GP pgb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the PMOS switch off fast

* NMOS gate chain, about 1 pF at the end
XMN1N ngb NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1P ngb NG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2N GN ngb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the NMOS switch off fast
XMN2P GN ngb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper 8

* wire estimates
Cwire_pgb pgb VSS 5f
Cwire_ngb ngb VSS 5f
Cwire_gp GP VSS 50f
Cwire_gn GN VSS 30f

.ends driver
