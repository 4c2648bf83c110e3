# Simulation cost

The whole-loop benches are set by the cost of one simulated clock. The cost bench runs the whole loop for 50 clocks from power-up with the -6 dBFS tone and prints the CPU time and the accepted time points per clock. On the schematic at tt, with the configuration's settings (reltol 1e-3, KLU, xtrtol 7) and the machine otherwise idle, `signoff sim signoff/karvane.toml cost --corner tt` gave these figures on the first-cut circuits:

| Figure | Value |
|---|---|
| CPU time per clock | 0.50 s |
| Accepted time points per clock | 83 |
| Newton iterations per clock | 367 |
| Circuit equations | 1845 |
| MOSFETs, kit cells included | 299 |
| Share of the transient time spent loading the matrix | 71 % |

The device evaluations set the cost. About 300 BSIM4 devices are loaded at each of about 370 Newton iterations per clock, and the factor and solve steps take less than a fifth of the time. With XSPICE present ngspice would lower the truncation tolerance to 1, which gave about 300 time points and 2 s per clock, so the configuration restores the usual value of 7.

Two things have raised the cost since. The drawn first integrator is simulated extracted, and its netlists hold 135 transistors where the schematics held 70, because every finger, trim unit and dummy is a device (the layout guide has the counts). The cost also grows when every core runs a simulation: the same cost bench gave 0.92 CPU seconds per clock with all eight cores busy. Every whole-loop deck now writes its CPU time (`rusage all`), and `python3 scripts/study.py cost FOLDER` tabulates it from a sign-off folder.

## Cost of each bench

The table below comes from the sign-off run of a fresh clone of commit e03797b (`bash .ci/run`, eight simulations at a time on 8 cores), with the first integrator extracted.

| Bench | Run | Clocks | CPU s | CPU s per clock | Accepted points per clock |
|---|---|---|---|---|---|
| calibration | fast_hot_sample_1 | 910 | 1158 | 1.27 | 65 |
| calibration | fast_hot_sample_2 | 910 | 1147 | 1.26 | 65 |
| calibration | fast_hot_sample_3 | 910 | 1142 | 1.25 | 64 |
| calibration | fast_hot_sample_4 | 910 | 1155 | 1.27 | 63 |
| calibration | slow_cold_sample_1 | 910 | 1392 | 1.53 | 73 |
| calibration | slow_cold_sample_2 | 910 | 1312 | 1.44 | 72 |
| calibration | slow_cold_sample_3 | 910 | 1265 | 1.39 | 71 |
| calibration | slow_cold_sample_4 | 910 | 1382 | 1.52 | 72 |
| calibration | tt_sample_1 | 910 | 1980 | 2.18 | 68 |
| calibration | tt_sample_2 | 910 | 1946 | 2.14 | 66 |
| calibration | tt_sample_3 | 910 | 1356 | 1.49 | 68 |
| calibration | tt_sample_4 | 910 | 1314 | 1.44 | 68 |
| fullscale | fast_hot | 474 | 553 | 1.17 | 56 |
| fullscale | fast_hot_vdd_1.71 | 474 | 525 | 1.11 | 55 |
| fullscale | slow_cold | 474 | 584 | 1.23 | 57 |
| fullscale | tt | 474 | 541 | 1.14 | 57 |
| power_sequence_vdd | fast_hot | 347 | 170 | 0.49 | 29 |
| power_sequence_vdd | slow_cold | 347 | 190 | 0.55 | 30 |
| power_sequence_vdd | tt | 347 | 179 | 0.51 | 30 |
| power_sequence_vddh | fast_hot | 347 | 182 | 0.52 | 29 |
| power_sequence_vddh | slow_cold | 347 | 215 | 0.62 | 30 |
| power_sequence_vddh | tt | 347 | 194 | 0.56 | 30 |
| ripple | fast_hot | 2168 | 3119 | 1.44 | 52 |
| ripple | slow_cold | 2168 | 3400 | 1.57 | 55 |
| ripple | tt | 2168 | 3001 | 1.38 | 54 |
| sqndr | fast_hot | 2198 | 3265 | 1.49 | 57 |
| sqndr | slow_cold | 2198 | 3419 | 1.56 | 57 |
| sqndr | tt | 2198 | 3174 | 1.44 | 58 |
| tone | fast_hot | 474 | 597 | 1.26 | 59 |
| tone | slow_cold | 474 | 618 | 1.30 | 58 |
| tone | tt | 474 | 584 | 1.23 | 60 |

The transient runs took 41,059 CPU seconds in all, 16,549 of them in the twelve calibration runs and 19,378 in the six 2048-clock records, and the spec check took 5,259 s on 8 cores. The critical path is one sqndr or ripple record at about 3,400 CPU seconds, so a spec check near 30 minutes would need both records and the calibration runs at well under half their present cost per clock. The 2-core machine of a later session would need about 5.7 hours for the spec check alone, over CI's limit of 2 hours, and signoff/pending lists this.

## Model bench

The model bench adds three runs of its own per corner. `signoff sim signoff/karvane.toml model` on commit 4653565, with two other workers sharing the machine, took:

| Corner | Block decks (23 decks, CPU s) | Transistor run of 474 clocks (CPU s) | Model records (wall s, about) |
|---|---|---|---|
| tt | 307 | 435 | 60 |
| slow_cold | 361 | 471 | 60 |
| fast_hot | 343 | 476 | 60 |

The planted Rfb2 fault reruns the model bench at every corner, so the bench and its fault add about 4,800 CPU seconds to a sign-off run. None of it lies on the critical path, which is still one sqndr or ripple record.

## Simulator settings

The sqndr figure of one record depends on the simulator settings as well as on the circuit, because a wrong comparator decision near the threshold, or a charge error where a bridge edge enters the feedback resistors, acts like added quantization noise. The sqndr bench was run at tt with the first integrator extracted under four settings, each at the starting phases shown (clock delayed by 0, 10, 20 and 30 clocks). Each setting differs from the sign-off one in one respect, and the decks are written by `make study` (scripts/study.py) from benches/sqndr.sp.

| Setting | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median of the runs | CPU s per clock |
|---|---|---|---|---|---|---|
| Sign-off: trapezoidal, reltol 1e-3, 7 ns largest step | 67.0 | 71.7 | timed out | timed out | 69.4 | 1.52 |
| Gear integration | 65.7 | not run | 65.8 | not run | 65.8 | 3.90 |
| reltol 1e-4 | stopped | not run | not run | not run | | |
| 1 ns largest step | 63.7 | not run | not run | not run | 63.7 | 1.87 |

The CPU figures were taken with about twice as many simulations as cores on the machine, so they are high against an idle machine, but they were taken under the same load. The runs were made one phase at a time with commands such as `signoff sim build/study/study.toml sqndr_gear --corner tt --at tclock=0`, and the sign-off runs with `signoff sim signoff/karvane.toml sqndr --corner tt --at tclock=...`. Runs marked as timed out passed the bench's 60-minute limit, and the reltol 1e-4 run was stopped after 79 CPU minutes to leave the machine to the sign-off run.

Both tighter settings read lower than the sign-off settings at the same phase, Gear by 1.3 dB and the 1 ns step by 3.3 dB, and the Gear runs at two phases agree within 0.1 dB where the sign-off runs at two phases differ by 4.7 dB. The tighter settings therefore give a lower and steadier figure, near 64 to 66 dB at tt, and the sign-off settings read about 2 to 3 dB high. The time step matters more than the Newton tolerance. With a 7 ns largest step, the steps across a bridge edge or a comparator regeneration are set by the truncation error alone and can be placed late, so some decisions and some edge charges come out slightly wrong, which adds noise that the loop does not fully shape. The failure note on comparator decisions under trapezoidal integration shows such a wrong decision on the switching path alone. Which of the two, the comparator or the bridge edges into the feedback resistors, carries most of it has not been separated.

These are one or two draws per setting. They show that the sqndr rows at the sign-off settings do not carry a margin that covers the difference to the tighter settings, and at typical the rows may be met partly by the simulator's error. signoff/pending lists the difference and the runs that are missing.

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
