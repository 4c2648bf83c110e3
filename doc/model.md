# Loop model

The loop model (karvane/model.py) integrates the state equations of the loop exactly between switching instants, so a record of 70,000 clocks takes a few seconds where the transistors need hours. It judges what a transistor record is too short for: the SNDR of the specification's 30 kHz tone over 23 repeats of the tone (67,712 clocks, 33 times the 2048 clocks of the sqndr bench), the MTPR of the upstream multitone, the ripple rejection over 16 windows of the ripple bench, the loop's stability margin and the calibration search with the blocks' offsets. Its parameters come from short block decks that the model bench runs at the corner that it judges.

## Equations

Both networks integrate non-inverting, with the bridge and the resonator crossed into the summing nodes. All quantities are differential and every resistor and capacitor is the value of one side.

With ideal amplifiers the states are v1, v2, the line current i and the line voltage v:

    C1 dv1/dt = u/(Rin + 1 kOhm) - b/Rfb1 - v2/Rres
    C2 dv2/dt = (v1 + n2)/R2 - b/Rfb2
    L di/dt = b - Rs i - v
    C dv/dt = i - v/Rline

where u is the DAC voltage plus the first integrator's input noise n1, b is the bridge voltage and L, Rs, C and Rline are the differential line filter and line. With real amplifiers each integrator has its capacitor voltage q and its amplifier's internal voltage a as states. The summing node x sits at q - v, each resistor carries (source - x), and the output v sits below a by the amplifier's output resistance Ro times the current that leaves the output, which is the capacitor's current and the resistive load (R2 into the second summing node for ota1, Rres into the first for ota2):

    C dq/dt = sum of (source - x)/R,   x = q - v
    v = a - Ro (C dq/dt + i_load)
    da/dt = 2 pi fp (A x - a),  with fp = UGF/A

The outputs and summing nodes follow from the states and the inputs by one small linear solve, because each output loads the other integrator's summing node. When a bridge edge steps the current into a summing node, that current flows through the capacitor into Ro and the output first moves against its new slope, by Ro dI / (1 + Ro/R) with R the summing node's resistance, until the amplifier's pole takes over.

The comparator decides on each clock edge from v2 plus its offset, against its hysteresis times the held decision. Each leg then follows at its own delay for a rising or a falling edge, open for its dead time, when the body diode that the line current forward-biases clamps it to a rail. While a switch conducts, the bridge voltage drops by its on-resistance times the line current. VDDH carries the ripple when a bench asks for it.

## Parameters

The model bench (`python3 -m karvane.model_bench`, bench model of signoff/karvane.toml) runs the block decks of karvane/blocks.py at its corner through the sign-off header and netlist, so every parameter is that corner's, with the first integrator extracted in sign-off. No parameter is typed in from an earlier run.

| Parameter | Block deck |
|---|---|
| rin, rfb1, c1, r2, rfb2, c2, rres per side, trim LSB and round unit currents | networks, DC currents at the operating common modes and an AC run |
| ota1 and ota2 gain, dominant pole and unity-gain frequency | amplifiers, a copy of each OTA with its CMFB and its own bias, loaded only by its wiring (and the comparator for ota2), at the operating point |
| ota1 and ota2 output resistance | amplifiers, the ratio of the copy's response to that of the OTA loaded by its own network with the far ends held, real part over 5 to 30 MHz |
| delay and dead time of each leg and edge | path, comparator to bridge with the line load, decisions alternating |
| on-resistance of each bridge switch | ron, 10 to 20 mA with the gates driven |
| comparator hysteresis | comparator, slow ramps up and down while clocked |
| input-referred noise of each integrator | noise, .noise of each integrator over 25 to 138 kHz |
| offsets of ota1, ota2 and the comparator, Rfb1 mismatch, FORCE leg mismatch | the same decks with the kit's mismatch on, seeds 1 to 4 |

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes the input-referred density of each integrator from .noise and injects it as seeded white noise held over each quarter clock. The block deck checks that the poly resistors contribute to the first integrator's noise.

## Results

The figures below come from the model bench in the clean-clone CI run of commit 5953722, one run per corner, with the first integrator (its capacitor bank and trim DAC included) extracted in the block decks and in the transistor run. The noise seed is 1 and the offsets come from mismatch seeds 1 to 4 of the block decks, which draw other values than the whole-loop samples of the calibration bench because the netlists differ.

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| SNDR, -6 dBFS 30 kHz, 25 to 138 kHz (dB) | 67.3 | 65.3 | 67.4 | sndr, at least 64 |
| SNDR of the ideal loop with the same coefficients (dB) | 68.9 | 65.3 | 67.2 | printed |
| MTPR, upstream multitone, 12 dB crest factor (dB) | 64.5 | 63.9 | 61.9 | mtpr, stretch, at least 55 |
| Ripple rejection over 16 windows of the ripple bench (dB) | 33.6 | 50.4 | 59.1 | printed beside the transistors' single window |
| Second integrator swing, model, median of eight draws (V peak-to-peak) | 0.780 | 0.581 | 1.054 | |
| Second integrator swing, transistors, 1 ns largest step (V peak-to-peak) | 0.774 | 0.560 | 1.119 | |
| Swing difference (%) | 0.7 | 3.8 | 5.9 | model_agreement, at most 10 |
| ota1 own unity-gain frequency and output resistance | 60.4 MHz, 0.62 kohm | 62.2 MHz, 0.55 kohm | 60.7 MHz, 0.68 kohm | |
| ota2 own unity-gain frequency and output resistance | 66.4 MHz, 1.44 kohm | 73.7 MHz, 1.36 kohm | 63.9 MHz, 1.53 kohm | |

The sndr row holds at every corner with 1.3 dB in hand at slow_cold, where the ideal loop with the same coefficients gives 65.3 dB, so the margin is set by the loop's coefficients at the high-RC corner and not by the blocks. Before the amplifiers were taken from their own response (commit 43ad30c and earlier) the model gave 66.5, 64.7 and 65.8 dB, and four draws at slow_cold gave 64.4 to 65.1 dB.

### What each error costs at tt

Each row adds one error to the row above it, starting from ideal amplifiers, comparator and bridge with the coefficients measured at tt. Every run is a separate draw (noise seed 1 to 4, tone phase a quarter turn apart), so a difference within about 1 dB is the spread of the draws. `python3 scripts/model_study.py` on the tt block figures of the sign-off run of commit 9a538e2 gave:

| Loop | SNDR, median of four draws (dB) | Draws (dB) |
|---|---|---|
| Ideal blocks | 69.1 | 69.0, 69.1, 69.1, 68.4 |
| Amplifier gain, bandwidth and output resistance | 67.6 | 67.5, 68.8, 67.7, 67.0 |
| Bridge delays and dead times | 68.3 | 68.4, 68.1, 68.2, 68.4 |
| Switch on-resistance | 67.1 | 67.5, 67.1, 66.9, 67.1 |
| Comparator hysteresis | 67.4 | 67.9, 67.5, 67.3, 67.0 |
| Noise from .noise | 66.8 | 66.8, 66.5, 66.7, 67.0 |

No single error stands clearly out of the draws; together they cost about 2 dB against the ideal loop. The amplifiers (about 60 MHz of their own, behind 0.6 and 1.4 kohm) and the switches' on-resistance cost most, about 1 dB each. The input-referred noise of the first integrator is 148 nV/√Hz at tt, above the plan's 100 nV/√Hz, mostly flicker noise of ota1's NMOS devices, yet it costs little because quantization noise dominates.

### Ripple

The ripple rejection in the model over 16 windows is 34.1 dB at tt, so the unmet ripple row at tt is not the luck of one window. With the first model (amplifiers from their loaded response) adding the errors one at a time to the tt loop gave 61.1 dB with ideal blocks, 58.5 dB with the amplifiers, 52.7 dB with the bridge timing and 34.1 dB once the switches' on-resistance was added, while the ideal loop with the on-resistance alone gave 49.4 dB. The on-resistance is equal in both bridge states, so it is not an imbalance that the ripple modulates. The likely reading, which has not been shown yet, is that the on-resistance and timing move the idle tones of the half-scale DC input onto the ripple's 138 kHz, where the loop has least gain. At slow_cold and fast_hot the model gives 62.7 and 58.8 dB.

### Agreement with the transistors

The first model missed the row at fast_hot (16.3 %) for two reasons, each kept in a failure note. The transistor run then used the loop benches' 7 ns largest step, under which the comparator's latch flipped at some bridge edges at fast_hot and the loop lost those decisions; and the model took each amplifier from its response with the integrating capacitor held at its far end, which rounded every corner of the second integrator's output and left out the step that each bridge edge puts on it through the amplifier's output resistance. With a 1 ns step in the transistor run and the amplifiers' own response behind their output resistance in the model, the row holds at every corner.

The peak-to-peak swing of a 354-clock window is a wide statistic, on both sides. The model gives the median of eight noise seeds, which spread over 1.01 to 1.06 V at fast_hot. The transistor run is one draw: three runs of the same fast_hot deck that differ only in the nodes they save or in the integration method gave 1.110 V and 1.161 V (trapezoidal, 1 ns step) and 1.058 V (Gear), so against the model's 1.050 V the difference is 0.8 to 9.5 % depending on the draw, and the 9.5 % of the sign-off run is the highest of the three. Other measures of the same waveforms agree more closely: the rms of the second integrator output at the clock edges is 0.132 against 0.130 V at tt, 0.096 against 0.090 V at slow_cold and 0.187 against 0.191 V at fast_hot, and the span between the 0.5th and 99.5th percentiles is 0.649 against 0.631 V, 0.490 against 0.493 V and 0.914 against 0.929 V (model medians of four seeds against the 1 ns scratch runs, made by hand from the sign-off decks and not kept in the project).

### Offset budget

The model runs the logic's search (sign, then five bits with the round unit's shift, 2 clocks of reset and 32 of integration each) on the linear loop with each block's offset, and prints the residual that each term leaves alone. An amplifier's offset in the model is the summing-node voltage at which its output balances, which is minus the block deck's figure (the input that would give the output its own imbalance, and the voltage that its follower output reads in reset). The round unit is taken at its measured share of the LSB (0.63 at tt, 0.68 at slow_cold and 0.59 at fast_hot) rather than at one half.

The search integrates on 3 of the 15 units of the first capacitor in its sign step and bits 3 to 0, and on the whole bank in the MSB step, as the logic does (the calibration logic guide). The figures below come from the model bench in the clean-clone CI run of commit 5953722. Worst of four seeds, in mV at the input:

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| ota1 offset | 0.23 | 0.34 | 0.09 |
| ota2 offset | 0.18 | 0.27 | 0.05 |
| Comparator offset | 0.10 | 0.05 | 0.13 |
| Rfb1 mismatch | 0.00 | 0.00 | 0.00 |
| FORCE leg mismatch | 0.60 | 0.76 | 0.56 |
| Root sum of squares, with ±0.5 LSB of rounding | 0.84 | 1.01 | 0.77 |
| Untrimmed offset | 6.17 | 5.87 | 6.51 |
| Trimmed offset after the modelled search | 0.23 | 0.70 | 0.91 |

On the whole capacitor, with the circuits of commit 2d57ecb (`signoff sim signoff/karvane.toml model --corner C -j 1 --out build/work_offset/model_new_C`), the same seeds gave ota1 terms of 1.81, 2.20 and 1.41 mV, ota2 terms of 2.27, 2.38 and 1.86 mV, a root sum of 3.04, 3.45 and 2.47 mV and trimmed offsets of 2.85, 3.18 and 3.09 mV. Before the offsets' signs were corrected (the design failure note on the model's offset signs), the sign-off run of 9a538e2 printed 4.76, 5.74 and 3.65 mV trimmed.

On the whole capacitor the search weighed ota1's offset by about 0.47 and ota2's by about 0.56, so the two amplifiers set the trimmed offset, and on the 3 units both weights fall to about a tenth, which leaves the FORCE leg mismatch and the rounding as the largest terms. The calibration logic guide compares the model's search with each sample of the calibration bench at tt, and finds that each sample's own amplifier offsets explain its code, with no term common to the samples beyond the round unit. A longer integration would lighten both weights (to about 0.15 at 64 clocks), but the specification fixes the search at 32 clocks. The same guide gives the model's figures for the remedies, of which a smaller C1 during the search is the only one that brings the four tt samples under 1 mV.
