# Time step too small at DAC updates

The first DAC stimuli changed value exactly on the clock edges, every 4 clock periods. ngspice then met the PWL corner, the clock edge and the logic's XSPICE events at one instant and stopped with "timestep too small" a few hundred clocks into the tone bench.

The stimulus script now places each DAC update a quarter clock period after a rising clock edge, and writes its times with 9 digits, so no PWL corner falls on a clock edge.
