# Loop model

The loop model (karvane/model.py) integrates the state equations of the loop exactly between switching instants, so a record of 70,000 clocks takes a few seconds where the transistors need hours. It judges what a transistor record is too short for: the SNDR of the specification's 30 kHz tone over 23 repeats of the tone (67,712 clocks, 33 times the 2048 clocks of the sqndr bench), the MTPR of the upstream multitone, the ripple rejection over 16 windows of 4096 clocks, the loop's stability margin and the calibration search with the blocks' offsets. Its parameters come from short block decks that the model bench runs at the corner that it judges.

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

### Dither

The dither cell moves charge into the second summing nodes on every logic clock, the falling clock edge half a period before the next decision. The second amplifier carries that charge onto C2, so at each logic clock the model steps the differential voltage of C2 (v2 itself with ideal amplifiers) by

    dq2 = VDD (Cdp1 dDP1 + Cdp0 dDP0 - Cdn1 dDN1 - Cdn0 dDN0) / C2

where Cdp1 to Cdn0 are the capacitances from each drive into its summing node, dDP1 to dDN0 the changes of the drives (0 or 1) and VDD the corner's supply. The step stays on v2 until the next change, so it reaches the comparator and, through the resonator, the first integrator. One unit, Cd VDD / C2 with Cd the mean unit capacitor, is about 6.8 mV. While the amplifier settles, the summing node stands off its balance and R2 and Rfb2 carry away a share of about 1/(2 pi UGF R C2) of the step, about 2 % with ota2, where R is R2 in parallel with Rfb2.

The drives follow the calibration logic. Its 23-bit LFSR (x^23 + x^18 + 1, Fibonacci form, seed 4F1BD3 hex under RST_N) advances on every logic clock, and s[k] is its bit 0 after k steps. From the logic clock at which the loop starts to run, the drives are:

| Drive | Capacitance | Level |
|---|---|---|
| DP1 | 2 Cd into SUMP | s[k] |
| DP0 | Cd into SUMP | not s[k-1] |
| DN1 | 2 Cd into SUMN | not s[k] |
| DN0 | Cd into SUMN | s[k-1] |

The differential level is then 2 s[k] - s[k-1] units with s taken as ±1, one of -3, -1, 1 and 3, and 0 while every drive is low. In the loop benches RST_N rises at 20 ns and EN at 100 ns, and the first falling clock edge comes at half a period. EN passes the two synchronizer flops on logic clocks 3 and 4, start-up runs from logic clock 5, and on logic clock 13 the integrators are released and the dither turns on. Logic clock k falls half a period before decision k, the clock edge k periods after the start, so decision 13 is the first to see the dither, with the levels -1, -1, 3, 1 and -3 on decisions 13 to 17. The model numbers its clocks from its own start, so decision k sees the same LFSR state as in the transistor runs, though the model runs its loop from the first clock instead of holding it in reset until the thirteenth. A scratch deck of the logic's cosimulation library with the harness's pins, not kept in the project, gave the same levels on decisions 1 to 59, and the model bench reads the four drives of its transistor run before each decision of its record and stops if one differs from the model's sequence.

### Dither edge response

The transistor second integrator does not take a dither step cleanly. Each drive reaches its capacitors through the cell's edge resistor (58 kohm for the pairs, 116 kohm for the units, about 3.7 ns with their capacitors), and the charge still arrives faster than ota2 can answer, so the summing node and the output on its side first move together against the step. About 1.2 ns after the edge the differential output stands 2.0 to 2.9 steps short of its settled level, that is 1.0 to 1.9 steps the wrong way from the level before the edge, and it comes within 1 % of its settled step some 20 ns after the edge, ahead of the decision at 28 ns. The model's single-pole amplifier has no such jump, so the model adds the transistors' response to v2 as an output term:

    v2 seen = v2 + sum over edges e of dq2_e (h_s (1 + r_|dL_e|(t - t_e)) - h(t - t_e))

Here dq2_e is the step of edge e from the equation above, dL_e its change of level in units, r_2, r_4 and r_6 the measured responses (the output's deviation from its settled step, per volt of that step), h(t) the model's own v2 after a unit step of C2's voltage and h_s its settled value at the end of the table. Each term is zero past the table's 60 ns. The sum makes v2 follow the transistors' shape, scaled to the model's own settled step, while the state keeps the whole charge step. The kick is charge that rests on the summing node's and the output's own capacitance while ota2 catches up, and it leaves C2 and the resonator as they were (the transistors' settled step agrees with the model's own within 0.4 %, in the tables below), so it stays out of the state. The comparator sees the term at each decision and the records at each sample.

Each change of level leaves from one level only (+2 from -3, +4 from -1, +6 from -3, and the negative changes from the mirrored levels). A change of 2 moves only the unit capacitors, one of 4 only the pairs and one of 6 both, so one table for each size covers every edge of the sequence and the model does not rely on the two kinds of edge adding. The first edge, from every drive low when the dither turns on, has no table and keeps the model's own response. It moves both summing nodes the same way, 13 clocks after the start and long before any record.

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
| capacitance from each dither drive into its summing node | dither, one copy of the dither cell for each drive, which alone carries a unit AC voltage at 100 kHz, with the summing nodes held at the second integrator's operating point |
| settled dither step and response to each size of level change | dither_response, the second integrator with the dither cell and the comparator in precharge, its inputs, resonator ends and bridge held at the operating point, stepped through every change with 100 ps drive edges, each level held 200 ns, r every 0.1 ns over 60 ns from the edge's midpoint |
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

With the dither cell in the circuit, the transistors' second integrator jumps against the step at every dither edge (the dither edge response above). Through the first cell's 40 kohm edge resistors the largest jump was 146, 124 and 167 mV at tt, slow_cold and fast_hot, and with the model's charge step alone the row read 7.0, 5.7 and 14.0 %. The design failure note on the dither's edge kick has the cause and the fix. With the present cell and the measured response in the model the row reads 3.8, 5.5 and 3.2 % (next section).

### Dither in the loop

The figures below come from the model bench, one run per corner (`signoff sim signoff/karvane.toml model --corner C -j 3 --out build/work_kick/C`), with the first integrator extracted and every other block, the dither cell with its 58 and 116 kohm edge resistors included, as a schematic. Each figure with the dither and its partner without it come from the same block figures and noise seed 1. The ripple record is 16 windows of 4096 clocks after 2048 clocks of settling, and each window holds 32 ripple cycles. The transistor swing is the bench's own run with the dither on, and the swing 2 ns ahead of each decision samples the model and that run at the same 354 instants, a printed figure beside the row.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Unit capacitor Cd, P and N side (fF) | 32.8, 32.8 | 38.3, 38.3 | 27.8, 27.8 |
| Dither unit Cd VDD / C2 (mV) | 6.76 | 6.70 | 6.80 |
| Dither peak, three units (mV) | 20.3 | 20.1 | 20.4 |
| SNDR with and without the dither (dB) | 65.7, 67.3 | 64.6, 65.3 | 66.2, 67.4 |
| SNDR of the ideal loop, dither on (dB) | 68.0 | 64.6 | 67.5 |
| MTPR with and without (dB) | 65.0, 64.5 | 64.2, 63.9 | 63.0, 61.9 |
| Ripple rejection over the whole record, with and without (dB) | 35.0, 33.9 | 55.3, 53.1 | 65.8, 59.3 |
| Ripple windows with the dither, median and least (dB) | 34.5, 32.3 | 45.0, 40.0 | 50.5, 42.7 |
| Ripple windows without the dither, median and least (dB) | 33.5, 30.5 | 44.5, 41.0 | 51.0, 43.6 |
| Second integrator swing, model with the dither, the same without its response term, and without the dither (V peak-to-peak) | 0.755, 0.755, 0.780 | 0.633, 0.599, 0.586 | 1.094, 1.070, 1.062 |
| Second integrator swing, transistors with the dither (V peak-to-peak) | 0.785 | 0.600 | 1.131 |
| Swing difference, model_agreement (%) | 3.8 | 5.5 | 3.2 |
| Swing 2 ns ahead of each decision, model with and without the dither (V peak-to-peak) | 0.693, 0.690 | 0.520, 0.514 | 0.972, 0.993 |
| Swing 2 ns ahead of each decision, transistors with the dither (V peak-to-peak) | 0.610 | 0.541 | 0.949 |
| Difference 2 ns ahead of each decision (%) | 13.6 | 3.9 | 2.4 |

Both capacitors scale with the corner's capacitance, so the unit moves only with VDD, and the peak sits near 20 mV at every corner. The response term changes the model's swing by -0.5, +34 and +24 mV at tt, slow_cold and fast_hot. Its small value at each decision also shifts a few decisions, so the runs with and without it are different draws of the chaotic loop.

The swing ahead of the decisions leaves out the bridge edges and the dither kicks, and at tt it reads 13.6 % apart. That is the spread of the statistic rather than a missing term: the eight model draws at tt spread over 0.654 to 0.726 V, while the rms of the same samples is 0.123 V in the transistor run and 0.126 to 0.134 V in the eight draws (a scratch script on the tt run's model_loop.json and transistor record, not kept in the project). In the transistor run at tt the six highest and six lowest peaks of the whole window, one per clock, fall 10.4 to 11.1 ns after a clock edge (the bridge edges) or 1.3 to 1.6 ns after a dither edge (the kicks), and in the first model draw all but one fall at the same places or on a decision instant.

The bench has no transistor run without the dither, so the bench's deck of each corner was rerun by hand with the cell's four drive pins tied to ground (scratch runs in build/work_kick/tied_C, not kept in the project). The transistors then swung 0.763, 0.580 and 1.271 V, against the model's 0.780, 0.586 and 1.062 V without the dither (2.3, 1.1 and 16.5 %), and 2 ns ahead of each decision 0.659, 0.522 and 1.159 V against 0.690, 0.514 and 0.993 V (4.8, 1.6 and 14.3 %). A second run of the fast_hot deck with the dither, identical but for also saving COMP, swung 1.251 V (1.128 V ahead of the decisions), which against the model's 1.094 V would read 12.6 %. COMP changed state only within 1.3 ns of a clock edge in that run and in the tied run, so no decision was lost. Both fast_hot runs lie above all eight model draws (1.017 to 1.153 V with the dither, 1.017 to 1.121 V without), and the rms ahead of the decisions (0.214 and 0.215 V) above the draws' 0.177 to 0.201 V, so at fast_hot the transistors can swing more than the model in some stretches of the record. The cause is not known yet, and the row's 3.2 % there is the more favourable of two draws of the same deck.

The response decks of the same runs (schematics at each corner) give the figures below. The settled step is cross-checked three ways: Cd VDD / C2 from the capacitances, the model's own settled step (less the share that R2 and Rfb2 carry away while its amplifier settles) and the transistors' step measured 100 to 190 ns after the edge.

| Response figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Step per unit: Cd VDD / C2, the model's own, the transistors' (mV) | 6.76, 6.64, 6.61 | 6.70, 6.60, 6.58 | 6.80, 6.64, 6.61 |
| Spread of the transistors' step per unit over the six changes (%) | 0.24 | 0.17 | 0.38 |
| Deepest r after a change of 2, 4 and 6, each 1.2 to 1.3 ns after the edge | -2.23, -2.63, -2.51 | -2.04, -2.40, -2.29 | -2.48, -2.92, -2.78 |
| r at the decision, 28.3 ns after the edge, for 2, 4 and 6 | -0.002, 0.003, 0.002 | -0.017, 0.003, -0.004 | 0.002, 0.001, 0.001 |
| Largest difference between the signs of one size (% of its deepest r) | 0.33 | 0.37 | 0.33 |
| Change of 6 against the 4 to 2 mixture of the other two (% of its deepest r) | 5.4 | 6.6 | 5.1 |

The response r at tt, slow_cold and fast_hot:

| Time after the edge (ns) | Change of 2 | Change of 4 | Change of 6 |
|---|---|---|---|
| 0 | -1.03, -1.02, -1.04 | -1.04, -1.03, -1.05 | -1.03, -1.03, -1.05 |
| 0.5 | -1.82, -1.68, -2.01 | -2.12, -1.93, -2.36 | -2.02, -1.85, -2.25 |
| 1.2 | -2.23, -2.04, -2.48 | -2.63, -2.40, -2.92 | -2.51, -2.29, -2.78 |
| 2 | -1.99, -1.82, -2.19 | -2.27, -2.09, -2.48 | -2.23, -2.04, -2.45 |
| 3 | -1.39, -1.30, -1.47 | -1.49, -1.42, -1.53 | -1.58, -1.52, -1.64 |
| 4 | -0.91, -0.93, -0.84 | -0.82, -0.89, -0.68 | -0.97, -1.05, -0.86 |
| 6 | -0.41, -0.57, -0.16 | -0.13, -0.33, 0.17 | -0.21, -0.39, 0.07 |
| 8 | -0.20, -0.37, 0.04 | 0.05, -0.14, 0.29 | 0.01, -0.17, 0.24 |
| 10 | -0.10, -0.25, 0.07 | 0.09, -0.05, 0.21 | 0.05, -0.09, 0.19 |
| 15 | -0.02, -0.11, 0.03 | 0.05, 0.01, 0.06 | 0.03, -0.02, 0.05 |
| 20 | -0.01, -0.05, 0.01 | 0.02, 0.01, 0.01 | 0.01, -0.01, 0.01 |
| 28.3 | 0.00, -0.02, 0.00 | 0.00, 0.00, 0.00 | 0.00, 0.00, 0.00 |

The response is linear in the size of the step: the two signs of each size agree within 0.4 % of the peak, and the settled step per unit within 0.4 % over all six changes. Its shape depends on which capacitors move. The units, through 116 kohm, kick less and settle more slowly, without overshoot at tt and slow_cold, while the pairs, through 58 kohm, kick harder and overshoot by 9 % at tt and 29 % at fast_hot. A change of 6 recovers a little more slowly than the mixture of the other two would, so the model keeps one table for each size. At the decision r is within 0.02, so the comparator sees at most 0.2 mV of it (slow_cold, after a change of 2 units). In the transistor runs the drives cross VDD/2 1.2 to 1.4 ns on average after the model's logic clock at half a period (the logic's cosimulation delay, its output bridge and the buffers), and the model leaves this delay out.

One draw of each figure says little, so `python3 scripts/model_study.py MODEL_LOOP.json --labels C --dither-peaks 20,22.5,25,27.5,30 --dither-only` reran the SNDR and the 16 ripple windows with noise seeds 1 to 4 (the SNDR with its tone a quarter turn on for each seed) and the cell scaled to each peak, on the block figures of the model bench's runs on the earlier 26 mV cell with 40 kohm edge resistors (`--out build/work_model/C`, at tt an earlier run on the cell before its edge resistors, which differs only in the sixth digit of Cd). That study came before the response term. In each cell the ripple figures are the median and least of 64 windows and the SNDR is the median of four draws. The MTPR is one draw.

| Dither peak | tt ripple | tt SNDR | slow_cold ripple | slow_cold SNDR | fast_hot ripple | fast_hot SNDR |
|---|---|---|---|---|---|---|
| none | 33.8, 30.5 | 66.7 | 44.8, 36.5 | 65.5 | 52.3, 41.3 | 66.6 |
| 20 mV | 34.8, 31.9 | 66.0 | 45.5, 36.2 | 64.6 | 50.1, 40.6 | 66.4 |
| 22.5 mV | 35.1, 31.3 | 66.5 | 46.0, 38.4 | 64.8 | 50.3, 42.1 | 66.2 |
| 25 mV | 35.6, 32.2 | 66.0 | 43.7, 37.5 | 64.2 | 51.8, 41.6 | 66.1 |
| 27.5 mV | 35.8, 31.8 | 65.9 | 45.7, 36.4 | 63.6 | 50.2, 40.9 | 65.9 |
| 30 mV | 36.5, 31.8 | 66.1 | 45.4, 37.3 | 63.5 | 52.0, 41.4 | 66.1 |

In the model the dither lifts the ripple windows at tt by 1 to 3 dB, rising with its size, and leaves them within the spread of the draws at slow_cold and fast_hot. No size in the range brings the tt windows near 40 dB. The SNDR pays for it at slow_cold, by 0.7 dB at 20 mV and 2 dB at 30 mV. At 26.7 mV, the size of that cell, four draws at slow_cold gave 63.93 to 64.34 dB (median 64.0) against the sndr row's 64 dB, and the same sequence subtracted from the comparator's threshold alone, without its path through the resonator, gave a median of 63.97 dB (both from a scratch script not kept in the project), so the cost comes from the dither at the comparator. Within the plan's range the smallest dither, 20 mV (Cd about 32 fF, w = l = 3.9 um), costs least and gives up about 1 dB of the tt windows, and the cell now has that size.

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

### RC tuning

Both capacitor banks hold (12 + code) units per side with the same ratio, so the model takes the C1 and C2 that the block decks measure at code 3 and scales both by (12 + code)/15 for another code (`Loop.at_code`). The dither cell's capacitors are not in the banks, so its step Cd VDD / C2 grows as C2 shrinks, and the response tables, which are per volt of that step, are kept as measured.

The ring runs on the same state equations as the loop, with the amplifiers' gain, unity-gain frequency and output resistance. With the bridge in FORCE and the input shorted, only the legs' pulse-width mismatch reaches the bridge mean, and the trim DAC, the kick and the Rfb1 mismatch enter the first summing node as currents. Each amplifier drives its output until its summing node sits at its offset, and the comparator decides on v2 plus its offset with its hysteresis. From reset at code 3 the DAC holds the searched code moved 16 LSB against its sign for 12 clocks and then returns to it, and COMP is taken half a clock before each logic clock. The count, the thresholds and the code follow the calibration logic guide exactly, and every ring parameter is read from the logic's source, so a change there reaches the model without an edit. `calibrate` runs the offset search at code 3, then the ring, and keeps the previous code when the ring fails.

The amplifiers' finite bandwidth lengthens the ring by 1 to 2 % over 2π·sqrt(Rres·C1·R2·C2), because the summing-node conductances steal a share of about G/(2π·UGF·C) of each integrator's current. The offsets left after the search move the ring's centre but not its count, which changes by at most one clock between the mismatch seeds.

The model bench runs CAL on the nominal die (no offsets) and on each mismatch seed, and judges sndr_db, mtpr_db and the ripple windows on the loop at the nominal die's code. Beside each it prints the same figure at code 3 with the suffix _untuned. The swing comparison stays at code 3, because the transistor run records the loop before CAL.

The figures below come from the model, not from transistors (the calibration bench gives the transistor counts). They come from one run per corner, `signoff sim signoff/karvane.toml model --corner C --out build/work_model/C`, made one after another on the working tree before commit. The counts, codes and loop figures repeat those of earlier runs made while the second integrator's bank was being added, and only the transistor swing moved between them (2.8 to 5.6 % at tt).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| 2π·sqrt(Rres·C1·R2·C2) at code 3 (clocks) | 206.6 | 253.5 | 162.8 |
| Ring count, nominal die (clocks) | 209 | 256 | 166 |
| Ring count, seeds 1 to 4 (clocks) | 210, 209, 210, 210 | 256, 256, 256, 256 | 165, 165, 165, 165 |
| Tuning code and TUNE_FAIL, every die | 3, low | 0, low | 7, low |
| SNDR, tuned and at code 3 (dB) | 67.1, 67.1 | 66.2, 64.2 | 66.9, 65.8 |
| MTPR, tuned and at code 3 (dB) | 64.3, 64.3 | 62.9, 63.0 | 65.2, 60.9 |
| Ripple windows tuned, median and least (dB) | 34.4, 32.1 | 46.3, 39.7 | 50.6, 41.2 |
| Ripple windows at code 3, median and least (dB) | 34.4, 32.1 | 45.3, 36.8 | 48.2, 40.7 |
| Swing difference at code 3, model_agreement (%) | 2.8 | 5.7 | 4.5 |

Each figure is one draw of a chaotic loop (noise seed 1), so the tuned and untuned runs differ by the draw as well as by the code, and at tt they are the same run. Tuning gains 2.0 dB of SNDR at slow_cold and 1.0 dB at fast_hot, and 4.3 dB of MTPR at fast_hot. At fast_hot the count of 166 lies below the last threshold (169), and code 7 brings the period to 210 clocks against 199 at code 6.
