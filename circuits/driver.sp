* Bridge gate driver

* Each switch turns on only once the driver sees the other switch's gate off.
* The dead time then follows the gate edges themselves, and needs no delay
* line whose mismatch would make the two legs' pulse widths differ in FORCE.

.subckt driver PG NG GP GN VDDH VSS

* PMOS gate, OR of PG and GN
XMPNORP1 pnor PG pnor1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two in series
XMPNORP2 pnor1 GN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPNORN1 pnor PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPNORN2 pnor GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2N GP pnor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper 8 into about 3 pF, turns the switch on
XMP2P GP pnor VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the PMOS switch off fast

* NMOS gate, AND of NG and GP
XMNNANDN1 nnand NG nnand1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series
XMNNANDN2 nnand1 GP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNNANDP1 nnand NG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNNANDP2 nnand GP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2N GN nnand VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the NMOS switch off fast
XMN2P GN nnand VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper 8 into about 1 pF

* wire estimates
Cwire_pnor pnor VSS 5f
Cwire_nnand nnand VSS 5f
Cwire_gp GP VSS 50f
Cwire_gn GN VSS 30f

.ends driver
