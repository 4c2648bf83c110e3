# Simulation cost

The long whole-loop benches are sized from the cost bench, which runs the whole loop for 50 clocks from power-up at tt with the -6 dBFS tone and prints the CPU time and the accepted time points per simulated clock. The figures below come from `signoff sim signoff/karvane.toml cost --corner tt` on the schematic, with the configuration's spice settings (reltol 1e-3, KLU, xtrtol 7).

| Figure | Value |
|---|---|
| CPU time per clock | 0.50 s |
| Accepted time points per clock | 83 |
| Newton iterations per clock | 367 |
| Circuit equations | 1845 |
| MOSFETs, kit cells included | 299 |
| Share of the transient time spent loading the matrix | 71 % |

The plan allows 0.3 s per clock, and the loop takes 1.7 times that. The device evaluations set the cost. About 300 BSIM4 devices are loaded at each of about 370 Newton iterations per clock, and the factor and solve steps take less than a fifth of the time. The edges of the switching path need about 83 time points per clock, with about 4.4 iterations each. With XSPICE present ngspice would lower the truncation tolerance to 1, which gave about 300 time points and 2 s per clock, so the configuration restores the usual value of 7. Gear integration, which decides the comparator more exactly near its threshold, costs 1.3 s per clock and is not used, as the design failure note on comparator decisions under trapezoidal integration explains.

The bench time-outs follow from 0.5 s per clock with a margin of more than two for the slow corner.

| Bench | Clocks | Minutes allowed |
|---|---|---|
| tone, fullscale | 474 | 30 |
| calibration (each mismatch sample) | 1000 | 40 |
| sqndr | 2198 | 60 |
| ripple | 2168 | 60 |
| power_sequence_vddh, power_sequence_vdd | 200 | 20 |
| cost | 50 | 10 |
