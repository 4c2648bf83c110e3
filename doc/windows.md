# Record windows

The sqndr row is judged on one 2048-clock record and the ripple row on one 4096-clock record at each corner. A one-bit loop is chaotic, so a record is one draw of the in-band noise, and a second draw with another starting phase can differ by several dB. This note keeps the spread of both figures over starting phases, so that you can judge the margin of a single sign-off figure.

A starting phase is set by delaying the loop clock by whole clocks (`--at tclock=...`, 0, 10, 20 and 30 clocks), which moves the loop's first clock against the tone or the ripple and leaves the record window where it is. `make windows` runs all four phases of the sqndr bench at every corner and of the ripple bench at tt and slow_cold with the sign-off settings.

## SQNDR after CAL

Since the RC tuning was built, the sqndr bench enables the loop, raises CAL after 46 clocks and starts its tone on clock 800, after DONE, so every window below judges the tuned loop. Phase 0 at tt and fast_hot is the clean-clone CI run of commit 3b785c2. The slow_cold and fast_hot phases were run with `signoff sim signoff/karvane.toml sqndr --corner CORNER --at tclock=0,5.661232e-07,1.1322464e-06,1.6983696e-06 -j 4` on the same circuits (runs in build/work_lead/windows_sqndr_CORNER, four simulations beside the CI run on 8 cores), and their phase 0 repeats the CI figure at fast_hot to the last digit. Every window picked the same code as the model (3, 0 and 7), with TUNE_FAIL low.

| Corner | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median | Row |
|---|---|---|---|---|---|---|
| tt, code 3 | 69.6 | not run | not run | not run | | at least 64 |
| slow_cold, code 0 | 68.2 | 64.6 | 65.3 | 66.7 | 66.0 | at least 64 |
| fast_hot, code 7 | 62.1, miss | 63.8, miss | 66.4 | 66.4 | 65.1 | at least 64 |

Tuning lifted the slow_cold median from 63.8 dB to 66.0 dB, and every slow_cold window now holds the row. At fast_hot two of four windows miss, the sign-off phase among them, so the sqndr row is unmet there (signoff/pending).

The loop model gives the same picture on the same stimulus. `python3 scripts/spectrum_compare.py RUN MODEL_LOOP_JSON --seeds 1,2,3,4,5,6,7,8` runs the model of the CI run's block figures over eight 2048-clock windows of the sqndr tone (`--untuned` holds code 3):

| Corner | Model windows at code 3, median (least to most) | Model windows tuned, median (least to most) |
|---|---|---|
| tt | 65.8 (64.0 to 69.4) | same code |
| slow_cold | 63.1 (61.3 to 66.9) | 67.2 (62.9 to 69.0) |
| fast_hot | 65.9 (63.8 to 69.2) | 65.7 (64.0 to 70.0) |

The model's median clears the row by only 1.7 to 1.8 dB at tt and fast_hot over 2048 clocks, so single windows there miss by the draw in the model too, while its long record (sndr_db, 23 periods of a 30 kHz tone) reads 67.1 and 66.9 dB. Tuning does not help fast_hot in the model, because the ring already puts the resonator's RC within 1 % of typical there, and what sets fast_hot is the loop itself at VDDH 3.6 V with about 7 ns of delay.

The same script prints the residual band by band in dBc. At fast_hot the transistor window of the sign-off phase lies above the model's eight windows in 40 to 60 kHz (-70.4 dBc against -79.3 dBc on average and -76.7 dBc at most) and near their top in 25 to 40 kHz and 120 to 138 kHz, while 60 to 100 kHz is quieter than the model. Phase 2 shows the same excess in 40 to 60 kHz (-73.3 against -82.3 dBc for seed 1). At tt the transistor window lies within the model's range in every band. The cause of the excess at the low end of the band at fast_hot has not been found.

## Ripple with the dither

The runs of this section and the next came before the RC tuning, with the loop recorded at code 3 and no CAL. The ripple bench records 4096 clocks (32 ripple cycles) since the comparator dither was built. The table gives rejection_db for each starting phase, with floor_db, the larger of the two neighbouring bins, in parentheses. Phase 0 is the sign-off phase. The rows of the present cell come from the clean-clone CI run of commit ff2d4c7 (phase 0) and from `signoff sim signoff/karvane.toml ripple --corner CORNER --at tclock=... -j 1` on the circuits of commit ed79fb3, which are the same (phases 1 to 3, with up to eleven simulations at a time on 8 cores). The rows of the first cell, with a 26 mV dither and 40 kOhm edge resistors, were run the same way on commit 235317b, and its phase 3 was not run.

| Cell and corner | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median | Row |
|---|---|---|---|---|---|---|
| 20 mV, tt | 50.5 (40.1) | 45.6 (50.8) | 45.5 (40.7) | 50.7 (43.3) | 48.1 | at least 40, aim 43 |
| 20 mV, slow_cold | 40.5 (35.2) | 56.1 (44.8) | 39.4 (37.4), miss | 44.1 (41.4) | 42.3 | at least 40, aim 43 |
| 20 mV, fast_hot | 54.8 (53.2) | not run | not run | not run | | at least 40, aim 43 |
| 26 mV, tt | 43.6 (45.3) | 48.3 (45.6) | 52.9 (43.8) | not run | 48.3 | |
| 26 mV, slow_cold | 42.2 (37.8) | 43.4 (38.7) | 42.5 (41.5) | not run | 42.5 | |
| 26 mV, fast_hot | 42.2 (42.1) | not run | not run | not run | | |

With the present cell the median of four phases is 48.1 dB at tt and 42.3 dB at slow_cold. Phase 2 at slow_cold misses the 40 dB row, and in that window, as in most of the others, a neighbouring bin is as loud as the ripple bin or louder, so the figure is set by quantization noise at the band edge rather than by the ripple. The dither does not lower that noise. The sqndr bench's four phases follow.

## SQNDR with the dither

The sqndr bench was run at the same four starting phases on the present circuits. Phase 0 is the clean-clone CI run of commit ff2d4c7, and phases 1 to 3 were run with `signoff sim signoff/karvane.toml sqndr --corner CORNER --at tclock=... -j 1` on commit 770339b, whose circuits are the same (six simulations at a time on 8 cores).

| Corner | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median | Row |
|---|---|---|---|---|---|---|
| tt | 66.3 | 67.2 | 67.4 | 64.7 | 66.8 | at least 64 |
| slow_cold | 64.2 | 63.3, miss | 64.5 | 60.8, miss | 63.8, miss | at least 64 |

At slow_cold two of the four windows miss the row and the median lies 0.2 dB below it, so the sign-off figure of 64.2 dB holds by the draw of its window. Before the dither and the capacitor bank, at the former 7 ns step, the slow_cold median was 64.9 dB (below). The loop model gives 64.6 dB at slow_cold with the dither against 65.3 dB without it, over 67,712 clocks.

## Transistor runs before the dither

The four phases were run with the first integrator extracted and with the 7 ns largest step that the loop benches used until the failure note on comparator decisions under trapezoidal integration moved them to 1 ns. At tt and slow_cold that note found no lost decision with the 7 ns step in a 354-clock record, so these tables show the spread of one window at those corners; they are not the sign-off figures of the present settings, which come from the sign-off run (phase 0) and are printed in the README.

| Bench and corner, 7 ns largest step | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median | Row |
|---|---|---|---|---|---|---|
| sqndr at tt, sqndr_db | 67.0 | 71.7 | 70.1 | 67.9 | 69.0 | at least 64 |
| sqndr at slow_cold, sqndr_db | 63.4, miss | 64.2 | 65.5 | 67.9 | 64.9 | at least 64 |
| ripple at tt, rejection_db | 38.0, miss | 39.3, miss | 46.2 | 37.8, miss | 38.6, miss | at least 40 |
| ripple at tt, floor_db | 44.9 | 43.9 | 47.9 | 43.4 | | |
| ripple at slow_cold, rejection_db | 44.4 | 41.4 | 41.8 | 43.5 | 42.6 | at least 40 |
| ripple at slow_cold, floor_db | 42.5 | 44.1 | 45.6 | 32.8 | | |

Phase 0 is the sign-off run of a fresh clone of commit b0d9ef2 (`bash .ci/run`, the same circuits and settings). Phases 1 to 3 were run on commit 43ad30c with `signoff sim signoff/karvane.toml BENCH --corner CORNER --at tclock=... -j 1` (folders build/study/runs/BENCH_CORNER_pN), six at a time on 8 cores, except the sqndr phase 1 at tt, which comes from the earlier study of the same circuits. An earlier table on the schematic at tt gave ripple windows of 44.0, 35.7, 41.0 and 38.2 dB.

The sqndr median at slow_cold clears the row by 0.9 dB, not by the 3 dB asked for, and the ripple median at tt misses it by 1.4 dB; slow_cold's ripple median clears it by 2.6 dB. With the 7 ns step the sqndr spread over four phases is 4.7 dB at tt and 4.5 dB at slow_cold, so one window decides little. At the present 1 ns step only phase 0 has been run (the sign-off run); the other phases are listed in signoff/pending.

## Ideal loop model

The loop model (karvane/model.py, ideal amplifiers, comparator and bridge, the present R and C values) gives the spread over eight consecutive 2048-clock windows of one long run, at clock phase 0.

| Corner | sqndr median of eight | ripple median of eight | ripple worst of eight | ripple over 16,000 clocks |
|---|---|---|---|---|
| tt | 69.4 | 42.8 | 39.2 | 49.9 |
| slow_cold | 64.6 | 42.1 | 39.8 | 43.7 |
| fast_hot | 65.9 | 53.6 | 44.3 | 84.6 |

Even the ideal loop leaves the slow_cold SQNDR median only 0.6 dB above the 64 dB row, and no coefficient set of the resonator and the second feedback resistor raised the worst corner by more than the window spread (about ±2 dB) in a scan of 30 sets. The 3 dB margin on the median is therefore out of reach for a second-order one-bit loop at an oversampling ratio of 64 over the specification's RC range, and the shortfall is listed in signoff/pending.

## Loop model with the block figures

With the block figures of the sign-off run of commit 9a538e2 and no noise, the loop model gives these SQNDR figures for eight 2048-clock windows of the sqndr bench's own stimulus (the 34.5 kHz tone at -6 dBFS, 150 clocks to settle, a different tone phase and seed for each window), from a run by hand with the model bench's functions that is not kept as a script:

| Corner | Windows (dB) | Median | Transistor window at the 1 ns step |
|---|---|---|---|
| tt | 63.1, 64.6, 65.7, 67.2, 69.6, 68.2, 69.1, 61.9 | 66.5 | 63.7 |
| slow_cold | 67.3, 64.8, 65.9, 66.2, 64.3, 66.5, 65.8, 61.5 | 65.9 | 62.4 |
| fast_hot | 63.8, 67.1, 69.0, 67.2, 64.5, 66.0, 67.1, 67.9 | 67.1 | 62.2 |

A single window spreads over about 6 dB. Three further starting phases of the transistor sqndr bench at the same settings, on the circuits of commit 13861db, were run outside the project's folders (their phases are not recorded here). They gave 68.3, 69.2 and 71.4 dB at tt, 63.9 and 66.9 dB at slow_cold and 63.9 and 65.6 dB at fast_hot. With the sign-off window the medians are 68.8 dB at tt (four windows), 63.9 dB at slow_cold and 63.9 dB at fast_hot (three each). The transistor loop at tt therefore sits above the model's median of 66.5 dB, and only the extreme corners sit 2 to 3 dB below the model's medians (65.9 and 67.1 dB). The reading that the transistor loop loses 2 to 3 dB that the model does not hold is true at slow_cold and fast_hot only, where the loop's excess delay and the RC spread differ most from typical.

