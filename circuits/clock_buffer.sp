* Loop clock buffer

.subckt clock_buffer CLK CLKI VDD VSS

* first stage
XMN1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the 50 ohm pin
XMP1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal rise and fall

* output stage
XMN2 CLKI clkb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the comparator tail and the mux, about 60 fF
XMP2 CLKI clkb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal rise and fall

* wire estimates
Cwire_clkb clkb VSS 2f

.ends clock_buffer
