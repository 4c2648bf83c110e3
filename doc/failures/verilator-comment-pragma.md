# Comment read as a Verilator pragma

A line comment in the cosimulation wrapper that began with the word "Verilator" stopped the lint run with BADVLTPRAGMA. Verilator treats any comment starting with its own name as a directive. The comment was reworded so that it starts with another word.
