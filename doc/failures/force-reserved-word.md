# FORCE port name

The first version of karvane_cal named the FORCE output `force`, and Verilator stopped with a syntax error at the port list. The word is reserved in Verilog and SystemVerilog for the force statement. The port is now called force_bridge, and the cosimulation wrapper still carries it as bit 2 of the output vector.
