* Bias current distribution

.subckt bias IBIAS EN IB_OTA1 IB_CMFB1 IB_OTA2 IB_CMFB2 IB_TRIM VDD VSS

* enable inverter
XMINVERTP enable_bar EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
XMINVERTN enable_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size

* input diode and NMOS mirror
XMINPUT IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at gm/ID 14, L 1, nfet_01v8 tt table
XMNMIRROR pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 with the input diode

* PMOS reference and outputs
XMPDIODE pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA/um, gm/ID 9 at L 1, pfet_01v8 tt table
XMOTA1 IB_OTA1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, 1:1 with the reference
XMCMFB1 IB_CMFB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMOTA2 IB_OTA2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMCMFB2 IB_CMFB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA

* Stack four wide units for the 2 uA trim output, because a single narrow
* device gave 2.9 uA from its narrow-width threshold shift.
XMTRIM1 trim1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 0.9 x the reference width, trimmed in simulation for 2 uA
XMTRIM2 trim2 pbias trim1 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ same as XMTRIM1
XMTRIM3 trim3 pbias trim2 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ same as XMTRIM1
XMTRIM4 IB_TRIM pbias trim3 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ same as XMTRIM1

* Shunt IBIAS to VSS and pull the PMOS gates to VDD while EN is low. The bench
* source keeps flowing, so it must find a path that holds the input near 0 V.
XMSHUNT IBIAS enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few tens of mV at 10 uA
XMPULLUP pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat the leakage of the mirror

* wire loads
Cwire_pbias pbias VSS 15f
Cwire_enable_bar enable_bar VSS 2f
Cwire_trim1 trim1 VSS 1f
Cwire_trim2 trim2 VSS 1f
Cwire_trim3 trim3 VSS 1f

.ends bias
