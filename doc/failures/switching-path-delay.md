# Switching path delay

The first cut of the path from CLK to the bridge output took about 3 ns at every corner, well below the 10 ns at tt that the loop coefficients assume, and its dead time was 0.4 to 0.7 ns against the 1 to 4 ns of the plan. Padding it with chains of inverters of L 2 um fixed both, but added about 20 transistors to each leg and slowed the whole-loop simulation.

Each level shifter now starts with a current-limited inverter (L 1 um) into a 200 fF MIM capacitor, and its dead-time delay is the same structure in the VDDH domain with 100 fF. In a test of the switching path alone at tt (the comparator, mux, shifters, drivers and bridge with the line filter, run by hand with ngspice), a hard-switched edge reached the bridge 8.9 ns after CLK, and an edge helped by the inductor current reached it after 6.7 ns. The dead time was 2.8 to 3.0 ns. The slow and fast corners of this path have not been run yet.
