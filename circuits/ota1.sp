* First integrator OTA

* CMC sets the current of the two first-stage sinks. Raising CMC lowers both
* first-stage outputs and raises the output common mode, so cmfb1 must pull CMC
* down when the outputs sit above VDD/2.

.subckt ota1 INP INN OUTP OUTN CMC IB VDD VSS

* bias input and mirrors
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at gm/ID 14, L 1, nfet_01v8 tt table
XMTAIL tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 48 uA, 4.6 x IB because the tail sits at a lower drain voltage than the diode
XMPMIRROR pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the PMOS bias diode
XMPREFERENCE reference_mid pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA/um, gm/ID 9 at L 1, pfet_01v8 tt table
XMPREFCASCODE pbias pcascode reference_mid VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ holds the reference at the drain voltage of the top sources
XMCMIRROR pcascode IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the cascode bias
XRCASCODE VDD cascode_top VSS sky130_fd_pr__res_high_po w=0.69 l=73 $ 35 kOhm, 0.35 V of headroom for the top sources
XMCDIODE pcascode pcascode cascode_top VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same current density as the cascodes

* input pair
XMINP foldp INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 17 at L 1 for 0.42 mS, area for offset, nfet_01v8 tt table
XMINN foldn INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XMINP

* folded cascode
XMTOPP foldp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 44 uA, 4.4 x the bias diode
XMTOPN foldn pbias VDD VDD sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ matched to XMTOPP
XMCASP stagep pcascode foldp VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 20 uA at gm/ID 12, L 0.5, pfet_01v8 tt table
XMCASN stagen pcascode foldn VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matched to XMCASP
XMSINKP stagep CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at gm/ID 10, L 1, small gate to keep the CMC pole high
XMSINKN stagen CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMSINKP

* output stage
XMDRIVEP OUTP stagep VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 150 uA at gm/ID 14 for 2.1 mS, L 0.5, nfet_01v8 tt table
XMDRIVEN OUTN stagen VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to XMDRIVEP
XMLOADP OUTP pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 uA, covers the 82 uA step plus the R2 and sense loads
XMLOADN OUTN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 uA

* Miller compensation
XRZEROP stagep zerop VSS sky130_fd_pr__res_high_po w=1.41 l=2.3 $ about 1/gm of the driver, cancels the right half-plane zero
XRZERON stagen zeron VSS sky130_fd_pr__res_high_po w=1.41 l=2.3 $ matched to XRZEROP
XCMILLERP zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, unity gain near 65 MHz with 0.42 mS
XCMILLERN zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

.ends ota1
