* Full H-bridge

* Each switch is made of 10 um cells, because no model bin of the 5 V devices
* covers the whole width in one instance.

.subckt bridge GPP GNP GPN GNN OUTP OUTN VDDH VSS

* leg P
XMPP OUTP GPP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=140 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1400 um, under 5 ohm at slow_cold
XMNP OUTP GNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=42 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 420 um, under 5 ohm at slow_cold

* leg N
XMPN OUTN GPN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=140 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to leg P
XMNN OUTN GNN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=42 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to leg P

* wire estimates
Cwire_outp OUTP VSS 300f
Cwire_outn OUTN VSS 300f
Cwire_gpp GPP VSS 100f
Cwire_gpn GPN VSS 100f

.ends bridge
