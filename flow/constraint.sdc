# Calibration logic constraints

current_design karvane_cal

# Define the loop clock, 128 x 138 kHz
set clock_period 56.61
create_clock -name clk -period $clock_period [get_ports clk]

# Budget the ports
# Inputs come from the chip's pins and the comparator, and outputs drive the analog blocks and pins. A budget of
# 20 % of the period on each side covers the wiring and the buffers beyond the block. The same delay serves
# as -min, which keeps input hold against the clock tree timed.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Set the drive and load
# Each output enters the transistors through a buf_2, whose input and some wire make the 5 fF load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
