# Time-step control with the cosimulated logic

With any XSPICE device in a deck, ngspice lowers its truncation tolerance (trtol) from 7 to 1. The whole loop then took about 300 time points per clock and 2 CPU seconds per clock at tt, which made the 2048-clock benches too long for CI.

The configuration sets xtrtol to 7, the usual SPICE value, in its spice.init, and asks for the KLU solver. The cost bench measures the result, and the simulation cost note gives the figures.
