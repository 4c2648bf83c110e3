* Logic output buffers

.subckt logic_buffers IN_RESET IN_SHORT IN_FORCE IN_TRIM4 IN_TRIM3 IN_TRIM2 IN_TRIM1 IN_TRIM0 IN_SIGN IN_ROUND IN_DONE
+ IN_FULL IN_TUNE2 IN_TUNE1 IN_TUNE0 IN_DP1 IN_DP0 IN_DN1 IN_DN0 IN_TUNE_FAIL
+ RESET SHORT FORCE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND DONE FULL TUNE2 TUNE1 TUNE0 DP1 DP0 DN1 DN0 TUNE_FAIL
+ VDD VSS
Xreset IN_RESET VSS VSS VDD VDD RESET sky130_fd_sc_hd__buf_2
Xshort IN_SHORT VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_2
Xforce IN_FORCE VSS VSS VDD VDD FORCE sky130_fd_sc_hd__buf_2
Xtrim4 IN_TRIM4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
Xtrim3 IN_TRIM3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
Xtrim2 IN_TRIM2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
Xtrim1 IN_TRIM1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
Xtrim0 IN_TRIM0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
Xsign IN_SIGN VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
Xround IN_ROUND VSS VSS VDD VDD ROUND sky130_fd_sc_hd__buf_2
Xdone IN_DONE VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xfull IN_FULL VSS VSS VDD VDD FULL sky130_fd_sc_hd__buf_2
Xtune2 IN_TUNE2 VSS VSS VDD VDD TUNE2 sky130_fd_sc_hd__buf_2
Xtune1 IN_TUNE1 VSS VSS VDD VDD TUNE1 sky130_fd_sc_hd__buf_2
Xtune0 IN_TUNE0 VSS VSS VDD VDD TUNE0 sky130_fd_sc_hd__buf_2
Xdp1 IN_DP1 VSS VSS VDD VDD DP1 sky130_fd_sc_hd__buf_2
Xdp0 IN_DP0 VSS VSS VDD VDD DP0 sky130_fd_sc_hd__buf_2
Xdn1 IN_DN1 VSS VSS VDD VDD DN1 sky130_fd_sc_hd__buf_2
Xdn0 IN_DN0 VSS VSS VDD VDD DN0 sky130_fd_sc_hd__buf_2
Xtune_fail IN_TUNE_FAIL VSS VSS VDD VDD TUNE_FAIL sky130_fd_sc_hd__buf_2

* Wire estimates to the first integrator's bank switches
Cwire_full FULL VSS 20f
Cwire_tune2 TUNE2 VSS 20f
Cwire_tune1 TUNE1 VSS 20f
Cwire_tune0 TUNE0 VSS 20f
.ends logic_buffers
