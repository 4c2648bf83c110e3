# Corner crossings

The sign-off corners pair slow transistors with high passives at the low supplies and cold, and fast transistors with low passives at the high supplies and hot. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them. The whole-loop benches (tone, fullscale, power_sequence_vddh and power_sequence_vdd) cover the switching path, the bias, the input switch and the second integrator, and the two stability benches cover the amplifiers and networks of both integrators.

| Crossing | Process | VDD | VDDH | Temperature | Passives |
|---|---|---|---|---|---|
| fast_hot_low_vdd | ff | 1.71 V | 3.6 V | 85 C | low |
| typical_high_passives | tt | 1.8 V | 3.3 V | 27 C | high |
| typical_low_passives | tt | 1.8 V | 3.3 V | 27 C | low |

The slow and cold crossing with high passives is the slow_cold sign-off corner itself.

You can repeat every run with `make crossings`, which adds the crossings as corners of a study configuration written into build/study/. The runs below were made in that way, with the integrating capacitors at 21 pF and 8.6 pF and the low-threshold switches (commit f5086da and the work tree after it). The whole-loop runs and the first set of stability runs used schematics for every block, because they started before the drawn cells were put into the configuration, and the estimated wire loads of the three drawn cells were being removed from their schematics at that time. The first integrator's stability was then run again with that integrator extracted.

## Results

| Figure | Limit | fast_hot_low_vdd | typical_high_passives | typical_low_passives |
|---|---|---|---|---|
| Integrator headroom at 0 dBFS (mV) | at least 250 | 362.5 | 632.6 | 433.1 |
| First integrator swing, peak to peak differential (V) | | 1.74 | 1.00 | 1.76 |
| Second integrator swing, peak to peak differential (V) | | 1.65 | 0.55 | 1.68 |
| Line gain error, -6 dBFS 100 kHz (dB) | within 1 | -0.43 | -0.31 | -0.46 |
| Efficiency (%) | at least 30 | 54.8 | 59.2 | 59.3 |
| 1.8 V domain power (mW) | | 1.16 | 1.20 | 1.20 |
| First integrator phase margin, differential and common mode (deg) | at least 45 | 75.9, 70.7 | 82.1, 74.8 | 75.4, 69.4 |
| The same, first integrator extracted (deg) | at least 45 | 64.6, 67.1 | 71.9, 71.4 | 64.0, 66.1 |
| Second integrator phase margin, differential and common mode (deg) | at least 45 | 72.4, 72.4 | 83.1, 78.9 | 71.1, 71.6 |
| Peak VDDH current before EN, VDDH first and VDD first (mA) | at most 1 | 0.136, 0.126 | 0.164, 0.164 | 0.169, 0.161 |
| Largest line voltage before EN, VDDH first and VDD first (mV) | at most 5 | below 0.001 | below 0.001 | below 0.001 |

Every block works at every crossing, and every figure meets its row.

## Cases found at the crossings

The fast crossing with VDD at 1.71 V was the case that the plan's review named for the integrator swing. With the first-cut capacitors (14 pF and 6.6 pF) the swing row already failed at fast_hot itself (94.7 mV). The capacitors were enlarged, as the design failure note on integrator swing at fast_hot describes, and the crossing now leaves 362.5 mV. The case is kept as the project's own row swing_fast_low_vdd in the sign-off configuration, which runs the fullscale bench at fast_hot with VDD at 1.71 V.

The switches near mid-supply (the integrator resets and the input short) were found almost open at slow_cold, which is a sign-off corner, so the case is covered by the offset and line_dc rows there.
