# Record windows

The sqndr and ripple rows are each judged on one 2048-clock record at each corner. A one-bit loop is chaotic, so a record is one draw of the in-band noise, and a second draw with another starting phase can differ by several dB. This note keeps the spread of both figures over starting phases, so that you can judge the margin of a single sign-off figure.

A starting phase is set by delaying the loop clock by whole clocks (`--at tclock=...`, 0, 10, 20 and 30 clocks), which moves the loop's first clock against the tone or the ripple and leaves the record window where it is. `make windows` runs all four phases of both benches at tt and slow_cold with the sign-off settings.

## Transistor runs

| Bench and corner | Netlist | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median | Row |
|---|---|---|---|---|---|---|---|
| sqndr at tt, sqndr_db | first integrator extracted | 67.0 | 71.7 | timed out | timed out | | at least 64 |
| ripple at tt, rejection_db | schematic | 44.0 | 35.7, miss | 41.0 | 38.2, miss | 39.6, miss | at least 40 |
| ripple at tt, floor_db | schematic | 44.5 | 42.8 | 37.5 | 42.3 | | |
| ripple at tt, rejection_db | first integrator extracted | 38.0, miss | not run | not run | not run | | at least 40 |
| sqndr at slow_cold | first integrator extracted | 63.4, miss | not run | not run | not run | | at least 64 |
| ripple at slow_cold | first integrator extracted | 44.4 | timed out | stopped | stopped | | at least 40 |

The sqndr runs at tt were made with `signoff sim signoff/karvane.toml sqndr --corner tt --at tclock=...` (folder build/study/runs/sqndr_tt), and the ripple runs at tt in the same way before the drawn cells were put into the configuration (build/study/runs/ripple_tt). Phase 0 is the sign-off run itself, and the extracted phase-0 figures at tt and slow_cold come from the sign-off run of a fresh clone of commit e03797b (`bash .ci/run`). The runs marked as timed out passed the bench's 60-minute limit, because the machine carried about twice as many simulations as cores at the time, and the slow_cold runs were stopped to leave time for the sign-off run. The missing windows are listed in signoff/pending.

Two of the four ripple windows at tt miss the row on the schematic, and their median is 0.4 dB below it. With the first integrator extracted, the phase-0 window at tt reads 38.0 dB and misses too, and the sqndr window at slow_cold reads 63.4 dB and misses. Both rows are therefore unmet in sign-off and listed in signoff/pending, and the supply ripple note explains the ripple figure.

## Ideal loop model

The loop model (karvane/model.py, ideal amplifiers, comparator and bridge, the present R and C values) gives the spread over eight consecutive 2048-clock windows of one long run, at clock phase 0.

| Corner | sqndr median of eight | ripple median of eight | ripple worst of eight | ripple over 16,000 clocks |
|---|---|---|---|---|
| tt | 69.4 | 42.8 | 39.2 | 49.9 |
| slow_cold | 64.6 | 42.1 | 39.8 | 43.7 |
| fast_hot | 65.9 | 53.6 | 44.3 | 84.6 |

Even the ideal loop leaves the slow_cold SQNDR median only 0.6 dB above the 64 dB row, and no coefficient set of the resonator and the second feedback resistor raised the worst corner by more than the window spread (about ±2 dB) in a scan of 30 sets. The 3 dB margin on the median is therefore out of reach for a second-order one-bit loop at an oversampling ratio of 64 over the specification's RC range, and the shortfall is listed in signoff/pending.
