# Simulation cost

A sign-off run is set by the cost of one simulated loop clock. Every whole-loop deck writes its CPU time (`rusage all`), and `python3 scripts/study.py ledger FOLDER` sums the clocks and the transient CPU seconds of every run under a sign-off folder, bench by bench. The model bench's block decks print their CPU time as a whole, and the ledger adds it on a line of its own.

## Ledger

The table below comes from the clean-clone CI run of commit 89214d6 (`bash .ci/run` with HOME empty, 8 cores, with nothing else running), on the circuits and benches of commit 3b785c2. It covers the spec check of signoff/karvane.toml (`python3 scripts/study.py ledger build/signoff/karvane/spec`).

| Bench | Runs | Clocks per run | Clocks | CPU s | CPU s per clock | Longest run, CPU s |
|---|---|---|---|---|---|---|
| calibration (4 samples at each corner) | 12 | 1240 | 14880 | 23250 | 1.56 | 2331 |
| ripple | 3 | 5016 | 15048 | 17505 | 1.16 | 6472 |
| sqndr | 3 | 2998 | 8994 | 9986 | 1.11 | 3605 |
| fullscale (with fast_hot at VDD 1.71 V) | 4 | 474 | 1896 | 2841 | 1.50 | 780 |
| tone | 3 | 474 | 1422 | 2015 | 1.42 | 736 |
| model, transistor run | 3 | 474 | 1422 | 1675 | 1.18 | 635 |
| power_sequence_vddh | 3 | 347 | 1042 | 650 | 0.62 | 218 |
| power_sequence_vdd | 3 | 347 | 1042 | 543 | 0.52 | 190 |
| all loop transients | 34 | | 45746 | 58467 | 1.28 | 6472 (ripple at slow_cold) |
| model block decks | 3 | | | 458 | | 158 |

The whole run took 8,845 s (147 minutes): a spec check of 7,611 s and faults of 1,192 s, with the build and the tests in the rest. The spec check kept the 8 cores about 98 % busy, so it is set by the sum of its CPU time and not by its longest run. The faults took 1,192 s because sign-off ran the Rfb2 fault's three model benches two at a time, about 600 s each, most of it in the model bench's transistor run (1,772 CPU s of transients and 704 CPU s of block decks, `python3 scripts/study.py ledger build/signoff/karvane/faults`). On the machine that ran the project's CI for this commit, the spec check took 6,852 s, and the run reached CI's limit of 7,200 s during the faults check, so it did not finish.

To finish on that machine with some room, the spec check needs to lose about a quarter of its CPU time. The ripple record cannot give it back: the first 2048 clocks of the windows of this run, read by the bench's own measure (karvane.post.calibrated_record with the 120-clock settle, and karvane.measure.fundamental at 138 kHz, on each corner's ripple_nodes.txt), give 43.7, 46.8 and 33.8 dB at tt, slow_cold and fast_hot, against 48.6, 45.9 and 41.6 dB over the whole 4096 clocks. The line's quantization noise in the ripple's frequency bin sets these figures, so a 2048-clock record would miss the 40 dB row at fast_hot.

### Run of commit 3b785c2

The table below comes from the clean-clone CI run of commit 3b785c2 (`bash .ci/run` with HOME empty, 8 cores), the first with the RC tuning. It covers the spec check of signoff/karvane.toml (`python3 scripts/study.py ledger build/signoff/karvane/spec`).

| Bench | Runs | Clocks per run | Clocks | CPU s | CPU s per clock | Longest run, CPU s |
|---|---|---|---|---|---|---|
| ripple | 3 | 5016 | 15048 | 20399 | 1.36 | 7023 |
| sqndr | 3 | 2998 | 8994 | 16646 | 1.85 | 5826 |
| calibration (4 samples at each corner) | 12 | 1240 | 14880 | 16382 | 1.10 | 2277 |
| model, transistor run | 3 | 474 | 1422 | 3553 | 2.50 | 1289 |
| fullscale (with fast_hot at VDD 1.71 V) | 4 | 474 | 1896 | 1170 | 0.62 | 319 |
| tone | 3 | 474 | 1422 | 970 | 0.68 | 354 |
| power_sequence_vdd | 3 | 347 | 1042 | 236 | 0.23 | 80 |
| power_sequence_vddh | 3 | 347 | 1042 | 230 | 0.22 | 81 |
| all loop transients | 34 | | 45746 | 59586 | 1.30 | 7023 (ripple at slow_cold) |
| model block decks | 3 | | | 565 | | 192 |

The whole run took 8,195 s (137 minutes): a spec check of 7,644 s and faults of 511 s. The tuning adds 800 clocks to each sqndr and ripple run, where CAL, the offset search and the ring must end before the stimulus starts, and 420 clocks to each calibration sample, whose trimmed window must follow the slowest ring. That is 9,840 clocks more than the run of commit ff2d4c7, 27 % in all. The cost per clock rose far more, from 0.83 to 1.30 CPU s, and most in the benches that ran first: four study simulations of the sqndr bench (the record-window note) ran beside the CI for its first 95 minutes. They were started at the lowest priority, but in a session group of their own, which the kernel's scheduler weighs equally with the CI's group, so they took about half of the machine's time (a CI simulation received 41 CPU minutes in its first 77). The CPU seconds per clock of the CI simulations beside them rose too, likely through shared cores and caches, but how much of the rise the studies explain has not been measured. The figures of this run therefore do not measure the cost of the tuned benches alone, and a run without other load has not been made.

### Run of commit ff2d4c7

The table below comes from the clean-clone CI run of commit ff2d4c7 (`bash .ci/run` with HOME empty, 8 cores), the first with the comparator dither and the ripple bench's 4096-clock record. It covers the spec check of signoff/karvane.toml (`python3 scripts/study.py ledger build/signoff/karvane/spec`).

| Bench | Runs | Clocks per run | Clocks | CPU s | CPU s per clock | Longest run, CPU s |
|---|---|---|---|---|---|---|
| ripple | 3 | 4216 | 12648 | 10338 | 0.82 | 3639 |
| calibration (4 samples at each corner) | 12 | 820 | 9840 | 8500 | 0.86 | 786 |
| sqndr | 3 | 2198 | 6594 | 6357 | 0.96 | 2282 |
| model, transistor run | 3 | 474 | 1422 | 1699 | 1.19 | 616 |
| fullscale (with fast_hot at VDD 1.71 V) | 4 | 474 | 1896 | 1214 | 0.64 | 330 |
| tone | 3 | 474 | 1422 | 1117 | 0.79 | 387 |
| power_sequence_vddh | 3 | 347 | 1042 | 230 | 0.22 | 80 |
| power_sequence_vdd | 3 | 347 | 1042 | 229 | 0.22 | 78 |
| all loop transients | 34 | | 35906 | 29685 | 0.83 | 3639 (ripple at slow_cold) |
| model block decks | 3 | | | 630 | | 216 |

The whole run took 4,493 s (75 minutes): a spec check of 3,891 s and faults of 553 s, with the drawn integrator's sign-off beside it. It is over the plan's 60 minutes. The ripple record doubled, so the ripple bench at slow_cold is now the longest run (3,639 CPU s, 61 minutes) and sets the spec check. The cost of a clock also rose, from 0.60 CPU s in the run of commit 5953722 below to 0.83 s, with about the same number of accepted time points per clock (98 to 113 against 92 to 104, `python3 scripts/study.py cost build/signoff/karvane/spec`). One study simulation of the ripple bench shared the machine for the first 15 minutes of the run, which does not account for the rise, and its cause has not been found. At the cost per clock of the earlier run, the loop transients would take about 21,500 CPU s and the ripple bench at slow_cold about 3,000 CPU s (at its earlier 0.72 s per clock), so the spec check would still last at least 50 minutes and the whole run about an hour. No such run has been made.

The dither adds four logic buffers, six capacitors and four resistors to the loop, and four logic outputs that change on every clock.

### Run of commit 5953722

The table below comes from the clean-clone CI run of commit 5953722 (`bash .ci/run` with HOME empty, 8 cores), the first with the first integrator's capacitor bank and the trim reference drawn from 1 µm units. It covers the spec check of signoff/karvane.toml (`python3 scripts/study.py ledger build/signoff/karvane/spec`).

| Bench | Runs | Clocks per run | Clocks | CPU s | CPU s per clock | Longest run, CPU s |
|---|---|---|---|---|---|---|
| calibration (4 samples at each corner) | 12 | 820 | 9840 | 6531 | 0.66 | 647 |
| sqndr | 3 | 2198 | 6594 | 3962 | 0.60 | 1461 |
| ripple | 3 | 2168 | 6504 | 3950 | 0.61 | 1555 |
| model, transistor run | 3 | 474 | 1422 | 1067 | 0.75 | 431 |
| fullscale (with fast_hot at VDD 1.71 V) | 4 | 474 | 1896 | 985 | 0.52 | 282 |
| tone | 3 | 474 | 1422 | 824 | 0.58 | 308 |
| power_sequence_vdd | 3 | 347 | 1042 | 221 | 0.21 | 85 |
| power_sequence_vddh | 3 | 347 | 1042 | 202 | 0.19 | 70 |
| all loop transients | 34 | | 29761 | 17743 | 0.60 | 1555 (ripple at slow_cold) |
| model block decks | 3 | | | 536 | | 193 |

The spec check took 2,349 s, which is the 18,279 CPU seconds above spread over 8 cores with little idle time, so the check is set by the sum and not by its longest run (26 CPU minutes). The planted faults add the model bench at three corners for the Rfb2 fault (sign-off runs it two at a time), the second integrator's loop bench and the logic bench. The drawn integrator's configuration runs beside the whole loop's in CI. The whole CI run took 3,307 s (55 minutes), of which the faults took 915 s while 16 calibration study runs shared the machine.

The final clean-clone CI run of commit 96f2aa2 (the same circuits and benches, with documents changed) took 3,468 s (58 minutes): the drawn integrator's sign-off PASS beside the whole loop's, a spec check of 2,886 s and faults of 503 s, SIGNOFF OPEN with only the sqndr window at fast_hot open, and every figure equal to the run above. For its first 14 minutes the same 16 calibration study runs shared the machine, 25 simulations on 8 cores, and its loop transients took 21,628 CPU s (0.73 s per clock, the longest run 1,955 CPU s) against 17,743 CPU s above, so a machine held by more simulations than cores pays in CPU time per clock as well as in waiting. Its faults took 776 CPU s of transients and 479 CPU s of block decks, all in the Rfb2 fault's three model bench runs (`python3 scripts/study.py ledger build/signoff/karvane/faults`). With the machine to itself, the same run is expected near the first run's spec check plus the faults and the build, about 50 minutes.

Two changes to the circuits raised the cost per clock. The trim reference drawn as 40 separate 1 µm units adds 36 transistors, and the capacitor bank adds 38 capacitor units, 16 switches and their wiring to the extracted network. On the same machine the calibration bench at tt went from 0.41 to 0.60 CPU s per clock with the same 103 accepted points per clock (`signoff sim signoff/karvane.toml calibration --corner tt`, before and after).

## Levers

Each lever below was shown against the spread of the figures that it touches.

| Lever | Saving | Figures it touches, and the check |
|---|---|---|
| Calibration bench stops 290 clocks after DONE, 8 clocks after its trimmed window, instead of running 1240 clocks at every corner | 1366 of the 14880 calibration clocks (9 %) at the DONE clocks of the CI run of 89214d6: about 80 per sample at tt, 20 at slow_cold and 150 to 310 at fast_hot | Every figure read before DONE repeats the CI run of 89214d6 to the last digit on the four samples at tt and the four at fast_hot (`signoff sim signoff/karvane.toml calibration --corner tt -j 4`, and the same at fast_hot, eight runs at once), because a pause changes no time step before it. The closed loop after the pause at DONE repeated its trimmed window in six samples and took another draw in two: tt sample 2 read 0.021 mV offset and 0.461 mV line DC against 0.064 and 0.636, and tt sample 3 0.208 and 1.092 mV against 0.340 and 1.117, within the ±0.3 mV spread of one 2×128-clock window (the calibration logic guide). These runs took 1,249 to 1,355 CPU s at tt and 1,005 to 1,186 at fast_hot, against 1,501 to 1,776 and 1,770 to 2,028 in that CI run. Slow_cold was not run. |
| Calibration bench from 910 to 820 clocks (CAL at clock 283, the trimmed window 26 clocks after DONE) | 10 % of the calibration clocks | The four tt samples keep their codes, and the second integrator at the six decisions agrees within 0.4 mV. The closed-loop windows move by up to 0.47 mV, the spread of one 2×128-clock window (the calibration logic guide). |
| Model bench starts its transistor run beside the block decks and the model records | wall time of the model bench, and of the Rfb2 fault, from about 5 to 2.5 minutes at tt | The figures repeat exactly (int2_swing_error_pct 4.6268 % at tt, the sign-off run's figure). |
| The drawn integrator's sign-off beside the whole loop's in CI | its 2 minutes of wall time | none |
| Device bypass (`bypass=1`) | 22 % of the sqndr transient at tt (522 against 668 CPU s) | One window at tt and phase 0 on the circuits of 13861db read 64.40 dB against 63.71 dB without it. On another machine four phases showed a median of 64.9 dB against 68.8 dB without it, so bypass costs SQNDR and is not used. |
| Device bypass with vntol 1e-9 and abstol 1e-15 | 11 % (593 against 668 CPU s, with more runs beside it) | One window at tt and phase 0 read 66.72 dB. The bypass criterion of the BSIM4 model is relative to reltol, so tighter absolute tolerances keep most of its error; one window cannot show that the loss is gone, and the setting is not used. |

The bypass runs were `signoff sim build/study/study.toml sqndr_bypass --corner tt --at tclock=0` and the same with sqndr_bypass_tight (`make study` writes both decks).

## Machines

The CPU time of a clock differs between machines far more than between settings. The sqndr bench at tt on the circuits of 13861db took 668 CPU s of transient analysis (0.30 s per clock) on the machine of this ledger with a few runs beside it, 0.72 s per clock on another 8-core machine in a whole sign-off run, and 1.20 to 1.45 s per clock in the sign-off runs of the landings of e03797b and 9a538e2. Eight runs at once on this machine cost no more per clock than one (the cost bench at tt gave 0.375 CPU s per clock with eight simulations running and 0.415 with five), so the machine and not the load sets the difference, as long as no more simulations run than there are cores. The whole CI runs of the landings of e03797b, b0d9ef2 and 9a538e2 took 78 to 106 minutes, and the same run on the slowest of those machines would take about 80 to 100 minutes even with the levers above, which is why signoff/pending keeps ci_time.

## Simulator settings

The sqndr figure of one record depends on the simulator settings as well as on the circuit, because a wrong comparator decision near the threshold, or a charge error where a bridge edge enters the feedback resistors, acts like added quantization noise. The sqndr bench was run at tt with the first integrator extracted under four settings, each at the starting phases shown (clock delayed by 0, 10, 20 and 30 clocks). Each setting differs from the sign-off one in one respect, and the decks are written by `make study` (scripts/study.py) from benches/sqndr.sp.

| Setting | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median of the runs | CPU s per clock |
|---|---|---|---|---|---|---|
| Sign-off: trapezoidal, reltol 1e-3, 7 ns largest step | 67.0 | 71.7 | timed out | timed out | 69.4 | 1.52 |
| Gear integration | 65.7 | not run | 65.8 | not run | 65.8 | 3.90 |
| reltol 1e-4 | stopped | not run | not run | not run | | |
| 1 ns largest step | 63.7 | not run | not run | not run | 63.7 | 1.87 |

The CPU figures were taken with about twice as many simulations as cores on the machine, so they are high against an idle machine, but they were taken under the same load. The runs were made one phase at a time with commands such as `signoff sim build/study/study.toml sqndr_gear --corner tt --at tclock=0`, and the sign-off runs with `signoff sim signoff/karvane.toml sqndr --corner tt --at tclock=...`. Runs marked as timed out passed the bench's 60-minute limit, and the reltol 1e-4 run was stopped after 79 CPU minutes to leave the machine to the sign-off run.

Each of these runs is one window of a chaotic loop, and a change of settings draws another window just as a change of phase does. A comparison of one window per setting therefore says nothing about convergence, and the earlier reading of this table, that the tighter settings read 2 to 3 dB lower, is withdrawn. Only the median over the same four phases under each setting can decide it, and those runs have not been made on the present circuits (signoff/pending, sqndr_convergence).

## Largest step of 1 ns

A count of reverted comparator decisions in the tone stimulus (the failure note on comparator decisions under trapezoidal integration) found 28 in 354 clocks at fast_hot with the 7 ns largest step, and none with a 1 ns step or with Gear. Since commit 9a538e2 every bench that runs the loop sets a 1 ns largest step, which is the setting called "1 ns largest step" in the table above. It did not cost more: the 7 ns step let the simulator try long steps across bridge edges and reject many of them, and the 1 ns step accepts more points but rejects fewer. `python3 scripts/study.py cost build/signoff_spec/spec` on the sign-off run of commit 9a538e2 (`signoff run signoff/karvane.toml --only spec` in the working tree, eight simulations at a time on 8 cores, with six study simulations also running for its first 15 minutes) gave:

| Bench | tt CPU s (per clock) | slow_cold CPU s (per clock) | fast_hot CPU s (per clock) | Accepted points per clock |
|---|---|---|---|---|
| sqndr, 2198 clocks | 2638 (1.20) | 3192 (1.45) | 2801 (1.27) | 92 to 104 |
| ripple, 2168 clocks | 2638 (1.22) | 3070 (1.42) | 2604 (1.20) | 89 to 101 |
| calibration, 910 clocks, worst of four samples | 1128 (1.24) | 1356 (1.49) | 986 (1.08) | 100 to 120 |
| tone, 474 clocks | 372 (0.79) | 459 (0.97) | 395 (0.83) | 92 to 105 |
| fullscale, 474 clocks | 364 (0.77) | 462 (0.97) | 408 (0.86) | 91 to 102 |

The spec check took 4,781 s. Its critical path is still one sqndr or ripple record, now at about 3,200 CPU seconds at slow_cold, so the 30 minutes aimed at are not reached, and signoff/pending keeps the row. The sqndr figure at tt and phase 0 under the new setting is 63.7 dB, the figure that the 1 ns study run gave above.
