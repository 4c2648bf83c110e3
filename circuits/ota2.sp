* Second integrator OTA

* CMC sets the current of the two first-stage sinks. Raising CMC lowers both
* first-stage outputs and raises the output common mode, so cmfb2 must pull CMC
* down when the outputs sit above VDD/2.

.subckt ota2 INP INN OUTP OUTN CMC IB VDD VSS

* bias input and mirrors
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at gm/ID 14, L 1, nfet_01v8 tt table
XMTAIL tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 24 uA, 2.2 x IB because the tail sits at a lower drain voltage than the diode
XMPMIRROR pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 uA into the PMOS reference
XMPREFERENCE reference_mid pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA/um, gm/ID 9 at L 1, pfet_01v8 tt table
XMPREFCASCODE pbias pcascode reference_mid VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ holds the reference at the drain voltage of the top sources
XMCMIRROR pcascode IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 uA into the cascode bias
XRCASCODE VDD cascode_top VSS sky130_fd_pr__res_high_po w=0.69 l=147.5 $ 70 kOhm, 0.35 V of headroom for the top sources
XMCDIODE pcascode pcascode cascode_top VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ same current density as the cascodes

* input pair
XMINP foldp INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 18 at L 2 for 0.22 mS, area for the 2 mV offset limit, nfet_01v8 tt table
XMINN foldn INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XMINP

* folded cascode
XMTOPP foldp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 22 uA, 4.4 x the reference
XMTOPN foldn pbias VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ matched to XMTOPP
XMCASP stagep pcascode foldp VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 10 uA at gm/ID 12, L 0.5, pfet_01v8 tt table
XMCASN stagen pcascode foldn VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to XMCASP
XMSINKP stagep CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA at gm/ID 10, L 1, small gate to keep the CMC pole high
XMSINKN stagen CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMSINKP

* output stage
XMDRIVEP OUTP stagep VSS VSS sky130_fd_pr__nfet_01v8 w=14.5 l=0.5 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ 60 uA at gm/ID 14 for 0.84 mS, L 0.5, nfet_01v8 tt table
XMDRIVEN OUTN stagen VSS VSS sky130_fd_pr__nfet_01v8 w=14.5 l=0.5 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ matched to XMDRIVEP
XMLOADP OUTP pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60 uA, covers the R2 and Rfb2 currents into C2
XMLOADN OUTN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60 uA

* Miller compensation
XRZEROP stagep zerop VSS sky130_fd_pr__res_high_po w=1.41 l=14 $ 3.5 kOhm, puts the zero near 2 x unity gain for phase margin
XRZERON stagen zeron VSS sky130_fd_pr__res_high_po w=1.41 l=14 $ matched to XRZEROP
XCMILLERP zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, unity gain near 70 MHz with 0.22 mS
XCMILLERN zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

* wire loads
Cwire_tail tail VSS 3f
Cwire_foldp foldp VSS 3f
Cwire_foldn foldn VSS 3f
Cwire_stagep stagep VSS 4f
Cwire_stagen stagen VSS 4f
Cwire_zerop zerop VSS 2f
Cwire_zeron zeron VSS 2f
Cwire_pbias pbias VSS 6f
Cwire_pcascode pcascode VSS 4f
Cwire_cascode_top cascode_top VSS 2f
Cwire_reference_mid reference_mid VSS 2f

.ends ota2
