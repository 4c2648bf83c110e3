# Set membership in Icarus

Icarus Verilog 13 rejected the `inside` operator used to decode the outputs from the next state ("inside expressions not supported yet"). The decode now compares the state with each value explicitly, so the same source compiles in Verilator, Icarus and Yosys.
