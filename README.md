# Karvane

Karvane is a switching line driver for the upstream transmitter of an ADSL customer-premises modem, in SKY130. It is a continuous-time, second-order, one-bit delta-sigma loop whose quantizer is a full H-bridge on the 3.3 V supply. Both integrators take their feedback through resistors from the bridge outputs, so supply ripple, dead time and on-resistance imbalance are shaped like quantization noise instead of reaching the line. The loop is clocked at 17.664 MHz, 128 times the 138 kHz band edge, and the gain from the differential input to the line is 2. In run, a pseudo-random dither of ±20 mV at the comparator input, from the calibration logic's 23-bit sequence, breaks the idle patterns of a DC input (the datasheet's Dither section).

```
 INP/INN --[Rin]--+--[ ota1 + cmfb1, C1 ]--[R2]--+--[ ota2 + cmfb2, C2 ]--> comparator --> bridge_mux --> level_shifter --> driver
       trim DAC --+          |                   |         |                 (StrongARM,   (FORCE, EN)   (break-before-make,    |
       input_switch          +<---- resonator ---+---------+                  SR latch)                   VDDH-domain hold)      |
                  +--[Rfb1]--+                   +--[Rfb2]--+                                                                    |
 OUTP/OUTN <------+------------------------------+--------------------------- H-bridge (g5v0d10v5, VDDH) <--------------------+
     |
     +--> LC low-pass and 100 ohm line          karvane_cal (SystemVerilog): RESET, SHORT, FORCE, TRIM, SIGN, ROUND, FULL, TUNE <-- COMP
```

## Results

The figures below come from the clean-clone CI run of commit 3b785c2 (`bash .ci/run` with HOME empty, 8 cores), the first with the RC tuning. It ended SIGNOFF FAIL for signoff/karvane.toml, with 24 of 25 spec items and 3 of 3 faults passed, because the sqndr window at fast_hot reads 62.1 dB, and SIGNOFF PASS for signoff/integrator.toml. The sqndr and ripple benches raise CAL and record after DONE, so they judge the calibrated and tuned loop; every other loop bench records before CAL, at tuning code 3. Every whole-loop figure comes from transistors with the first integrator (ota1, cmfb1 and integrator1_network, with its capacitor bank and trim DAC) extracted from its layout, capacitance only, and every other block as a schematic with junction areas and estimated wire loads. The offset rows hold four mismatch samples at each corner and give the worst. The loop benches run with a 1 ns largest time step, and the comparator dither runs in every whole-loop bench. The sqndr figures are single 2048-clock windows and the ripple figures single 4096-clock windows of a chaotic loop, so any change to the circuits draws other windows; the record-window note keeps their spread over starting phases.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| In-band SQNDR at the line, -6 dBFS 34.5 kHz, after CAL (sqndr_tt, sqndr) | at least 64 dB | 69.6 | 68.2 | 62.1, unmet |
| Tuning code picked by CAL in the sqndr bench (ring count, clocks) | printed | 3 (209) | 0 (257) | 7 (163) |
| Line gain error, -6 dBFS 100 kHz (line_gain) | within 1 dB | -0.28 | -0.25 | -0.34 |
| Ripple rejection, 50 mV 138 kHz on VDDH, after CAL (ripple_rejection) | at least 40 dB | 48.6 | 45.9 | 41.6 |
| Offset after calibration, worst of four samples (offset) | at most 2 mV | 0.72 | 1.27 | 0.65 |
| Offset before calibration, worst of four samples (offset_untrimmed) | printed | 7.90 | 7.89 | 7.80 |
| Line DC after calibration, worst of four samples (line_dc) | at most 5 mV | 1.78 | 2.47 | 1.28 |
| Efficiency, -6 dBFS 100 kHz (efficiency) | at least 30 % | 61.6 | 64.2 | 58.5 |
| 1.8 V domain power (vdd_power) | at most 4 mW at tt | 1.21 |  |  |
| Integrator headroom at 0 dBFS (swing) | at least 250 mV | 572 | 578 | 479 |
| Integrator headroom at 0 dBFS, fast_hot with VDD at 1.71 V (swing_fast_low_vdd) | at least 250 mV | | | 397 |
| Peak VDDH current before EN, VDDH first and VDD first | at most 1 mA | 0.17, 0.16 | 0.25, 0.23 | 0.14, 0.12 |
| Line voltage before EN, both supply orders | at most 5 mV | below 0.001 | below 0.001 | below 0.001 |
| First integrator phase margin, differential and common mode, worst of the eight tuning codes, extracted | at least 45 degrees | 54.4, 63.5 | 59.1, 66.8 | 51.4, 61.3 |
| First integrator phase margin with FULL low (the search), differential and common mode, extracted (signoff/integrator.toml) | at least 45 degrees | 67.3, 65.7 | 68.2, 68.3 | 66.3, 63.5 |
| Second integrator phase margin, differential and common mode, worst of the eight tuning codes | at least 45 degrees | 72.0, 73.0 | 76.4, 75.2 | 67.5, 70.2 |

The rows judged by the loop model come from its bench in the same run (the model's parameters from block decks on the same netlists, the swing comparison against the bench's own transistor run), and so do the calibration logic's rows.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| SNDR, -6 dBFS 30 kHz, model with noise from .noise, tuned (sndr) | at least 64 dB | 67.1 | 66.2 | 66.9 |
| MTPR, upstream multitone, model, tuned (mtpr, stretch) | at least 55 dB | 64.3 | 62.9 | 65.2 |
| Second integrator swing, model against transistors, code 3 (model_agreement) | at most 10 % | 2.8 | 5.7 | 4.5 |
| Calibration logic bench failures, reset test unknown outputs (logic_bench, logic_reset) | 0 | 0, 0 | | |
| Routing and antenna violations, worst slack at the slow and fast corners with 5 % derate (flow_violations, slack_slow, slack_fast) | 0, at least 0 ns | 0; 0.643 ns, 0.200 ns | | |

The calibration bench picked the model's code in eleven of its twelve samples (counts of 209 to 212, 254 to 257 and 155 to 168 clocks). Mismatch sample 1 at fast_hot counted 78 clocks and kept code 3 with TUNE_FAIL high, a failure whose cause is not yet found (design failure note on comparator chatter).

The offset search integrates on 3 of the 15 units of the first integrating capacitor in its sign step and bits 3 to 0, which cuts the weight of the amplifier offsets about fivefold. The calibration logic guide (doc/calibration.md) has the per-sample figures and their comparison with the model's search. The datasheet (doc/datasheet.md) collects these figures with the supply currents, the calibration sequence and the plots, and the loop model guide (doc/model.md) has the model's equations, what each error costs and the offset budget. signoff/pending lists every row that is unmet or not yet built, with its reason. The drawn first integrator is checked by `signoff run signoff/integrator.toml` (the first integrator layout guide has its figures). The simulation cost note keeps the ledger of clocks and CPU seconds of a sign-off run. The line spectrum below comes from the sqndr bench at tt in the CI run of commit ff2d4c7, before the RC tuning.

![Line spectrum at tt](doc/line_spectrum.png)

## Using it

The project needs ngspice, Verilator (for `vlnggen` and the logic bench), Icarus Verilog, Magic, OpenROAD with Yosys and the stock OpenROAD flow under `$FLOW_HOME`, KLayout, jq, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and gdstk (matplotlib for the plots), and `signoff`, the sign-off command that judges every row of the specification and the drawn cells. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. The list of rows that are still unmet or not yet built is signoff/pending.

Run the whole loop at typical, with the first integrator extracted from its layout, and plot the line spectrum:

    make loop

It builds what the run needs, prints the SQNDR against its row, whether or not the row is met, and writes build/loop/line_spectrum.png. It fails only when the simulation leaves no figure. On a fresh clone of an 8-core machine with little else running, the whole command took about 20 minutes, 1,241 CPU s of them in the transient analysis of 2198 clocks. That was before the bench calibrated first, and it now simulates 2998 clocks, so expect about a third longer; it has not been timed since.

Run the tests of the measurement code and the loop model:

    make test

`make all` builds the gm/ID tables, the cosimulation library of the calibration logic, the DAC stimuli and the first integrator's layout (build/layout/). `make signoff` runs the sign-off of the whole loop at every corner, and `signoff run signoff/integrator.toml` checks the drawn first integrator (DRC, LVS, extraction and its phase margin). `bash .ci/run` does what CI does.

`make logic_bench` runs the calibration logic's self-checking bench in Verilator and its reset test in Icarus, and `make flow` takes the logic through the stock OpenROAD flow on sky130hd. `python3 scripts/model_study.py` takes the loop parameters that a model bench run wrote (model_loop.json in its run folder) and prints what each error costs and the SNDR against amplitude and excess delay (doc/model_stability.png). `python3 scripts/datasheet_runs.py` prepares and plots the tone bench at six amplitudes (doc/efficiency_amplitude.png).

The studies that sign-off does not repeat are make targets, each run once and recorded in doc/: `make windows` (four starting phases of the sqndr bench at every corner and of the ripple bench at tt and slow_cold, each after CAL), `make convergence` (the sqndr bench under tighter simulator settings), `make crossings` (each block's shortest bench at the corner crossings) and `make calibration_seeds` (the calibration bench with two more mismatch seeds).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit per block, and the netlists of the integrators and the top level |
| logic/ | Calibration logic, its cosimulation wrapper, its self-checking testbench and its reset test |
| flow/ | Configuration, constraints and script of the stock OpenROAD flow for the calibration logic |
| benches/ | ngspice decks of the whole loop and the stability benches, and the block decks of the model (benches/blocks/) |
| karvane/ | Measurement code (sine fit, SQNDR, MTPR, gain, efficiency, offset, phase margin), the loop model, its block figures and its bench |
| scripts/ | gm/ID tables, DAC stimuli, cosimulation build, first integrator layout, studies, spectrum plot |
| signoff/ | Sign-off configurations (whole loop, drawn first integrator), locked limits and the pending list |
| tests/ | Tests of the measurement code, the block figures and the model, their cases, and the planted faults |
| doc/ | Datasheet, loop model, design review, calibration, layout, crossings, record windows, ripple, simulation cost and design failures |
