# Switching path delay

The first cut of the path from CLK to the bridge output took about 3 ns at every corner, well below the 10 ns at tt that the loop coefficients assume, and its dead time was 0.4 to 0.7 ns against the 1 to 4 ns of the plan. Padding it with chains of inverters of L 2 um fixed both, but added about 20 transistors to each leg and slowed the whole-loop simulation.

That padding was replaced by a current-limited inverter into a MIM capacitor, first at the input of each level shifter and then, because its mismatch set the legs' pulse widths in FORCE (see the note on leg pulse-width mismatch from delay lines), on the Q and QB paths of bridge_mux, which FORCE bypasses. The dead time now comes from the driver sensing the bridge gates. In a test of the current switching path alone at tt (the comparator, mux, shifters, drivers and bridge with the line filter, run by hand with ngspice at a 0.1 ns step), the bridge outputs crossed mid-swing 8.7 to 9.4 ns after the CLK edge. The bridge gates crossed 1.65 V 0.67 to 0.9 ns apart, which is below the 1 ns of the plan, but each switch turns on only after the driver sees the other gate low. The slow and fast corners of this path have not been run on their own.
