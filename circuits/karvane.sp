* Karvane line driver

.include bias.sp
.include input_switch.sp
.include integrator1.sp
.include integrator2.sp
.include comparator.sp
.include clock_buffer.sp
.include bridge_mux.sp
.include level_shifter.sp
.include driver.sp
.include bridge.sp
.include dither.sp

.subckt karvane INP INN OUTP OUTN CLK IBIAS EN VDD VDDH VSS COMP RESET SHORT FORCE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND FULL TUNE2 TUNE1 TUNE0
+ DP1 DP0 DN1 DN0

* Bias and input short
Xbias IBIAS EN ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 ib_trim VDD VSS bias
Xshort INP INN SHORT VDD VSS input_switch

* Loop filter
* Both integrators take the bridge outputs crossed (OUTN into the P side), which closes
* the loop with negative feedback because each network integrates non-inverting.
Xint1 INP INN OUTN OUTP sum1p sum1n out1p out1n RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND FULL TUNE2 TUNE1 TUNE0
+ ib_ota1 ib_cmfb1 ib_trim VDD VSS integrator1
Xint2 out1p out1n OUTN OUTP sum2p sum2n out2p out2n sum1p sum1n RESET TUNE2 TUNE1 TUNE0 ib_ota2 ib_cmfb2 VDD VSS integrator2
Xdither DP1 DP0 DN1 DN0 sum2p sum2n VDD VSS dither

* Quantizer and clock
Xclock CLK clki VDD VSS clock_buffer
Xcomp out2p out2n clki COMP compb VDD VSS comparator
Xmux COMP compb clki FORCE EN lega legb VDD VSS bridge_mux

* Level shifters and drivers, one per leg
Xshiftp lega pgp ngp VDD VDDH VSS level_shifter
Xshiftn legb pgn ngn VDD VDDH VSS level_shifter
Xdrivep pgp ngp gpp gnp VDDH VSS driver
Xdriven pgn ngn gpn gnn VDDH VSS driver

* H-bridge
Xbridge gpp gnp gpn gnn OUTP OUTN VDDH VSS bridge

* Wire estimates between blocks
Cwire_out1p out1p VSS 50f
Cwire_out1n out1n VSS 50f
Cwire_out2p out2p VSS 30f
Cwire_out2n out2n VSS 30f
Cwire_clki clki VSS 30f
Cwire_comp COMP VSS 20f
Cwire_compb compb VSS 20f
Cwire_lega lega VSS 20f
Cwire_legb legb VSS 20f
Cwire_fbp OUTP VSS 200f
Cwire_fbn OUTN VSS 200f

.ends karvane
