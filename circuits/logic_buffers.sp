* Logic output buffers

.subckt logic_buffers IN_RESET IN_SHORT IN_FORCE IN_TRIM4 IN_TRIM3 IN_TRIM2 IN_TRIM1 IN_TRIM0 IN_SIGN IN_ROUND IN_DONE
+ RESET SHORT FORCE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND DONE VDD VSS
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
.ends logic_buffers
