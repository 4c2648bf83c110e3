# Dither edges kick the second integrator

A dither edge moves up to three units of charge into each summing node, into one side and out of the other. When that charge arrives faster than ota2 can answer, the summing node and the output on the same side move together by the charge over the small capacitance of the two nodes to ground, and the amplifier then pulls the output to its new level within a few ns. The jump runs against the intended step and is larger than it. It is over before the comparator decides, so the decisions hardly see it, but the second integrator's peak-to-peak swing does, and the loop model had no such jump, so the model_agreement row compared a swing with the jump against one without it.

Driven straight from the logic buffers, the 26 mV cell (Cd 41 fF) made the output jump by about 73 mV per unit of level change at tt and by up to 0.45 V on a change of six units, and model_agreement read 49.1 % at tt. Through 40 kohm edge resistors the largest jump fell to 146, 124 and 167 mV at tt, slow_cold and fast_hot, and the row read 7.0, 5.7 and 14.0 % (`signoff sim signoff/karvane.toml model --corner C -j 3` on each cell).

Fix, in two parts:

- The cell is now the 20 mV cell (Cd w = l = 3.9 um, 32.8 fF at tt) with 58 kohm edge resistors for the pairs and 116 kohm for the units, so both kinds of capacitor charge with about 3.7 ns. On a change of six units the output now stands 60, 51 and 71 mV the wrong way from the level before the edge at tt, slow_cold and fast_hot, about 1.2 ns after it, and it is within 1 % of its settled step about 20 ns after the edge.
- The model bench's block decks step the second integrator through every change of the logic's sequence, and the model adds the measured response of each size of change to v2 as an output term (the loop model guide, dither edge response). The row then reads 3.8, 5.5 and 3.2 % (`signoff sim signoff/karvane.toml model --corner C -j 3 --out build/work_kick/C`, schematics with the first integrator extracted). At fast_hot a second run of the same transistor deck swung more and would read 12.6 %, which the loop model guide discusses.
