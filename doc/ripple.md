# Supply ripple at the line

The ripple row holds the line's 138 kHz component to 40 dB below a 50 mV, 138 kHz ripple on VDDH, with a half-scale DC input. The ripple bench (benches/ripple.sp) records 4096 clocks, 32 ripple cycles, after 120 clocks of settling, and reads the 138 kHz bin and its two neighbours (floor_db) with a rectangular window. In run, the comparator dither is on. This note explains what sets the 138 kHz component, what the dither does for it, and how much margin the row has.

## Dither

The dither cell (circuits/dither.sp) drives, per side, a unit capacitor Cd of 32 fF and a pair of 2·Cd into the second integrator's summing node. The calibration logic drives the pair from s[n] and the unit from the complement of s[n-1], where s is a 23-bit maximal-length sequence, so the differential level 2·s[n] − s[n−1] takes the values −3, −1, +1 and +3 units. One unit moves the second integrator's output by Cd·VDD/C2, 6.7 mV at tt, so the dither spans ±20 mV at the comparator. The sequence is seeded by RST_N and advances on every clock. The dither runs only in run. It is off, all four drives low, while EN is low, in start-up and in every step of a calibration, where it would act as an offset on the search.

Each pair is driven through an edge resistor (58 kOhm for the pairs, 116 kOhm for the units). A logic edge straight onto the capacitors moved each summing node and its output together by up to 0.3 V before ota2 could answer. Through the resistors the output jumps by 50 to 70 mV against the step on the largest change of level, and it is within 2 % of the step when the comparator decides (the failure note on dither edges). The loop model adds the measured jump to its second integrator output.

The size is the smallest that the plan allows. The loop model gives the in-band SNDR at slow_cold 0.7 dB lower with 20 mV of dither and 2 dB lower with 30 mV, and no size in that range lifts the ripple windows beyond the spread of the draws (the loop model guide, Dither).

## Figures

The clean-clone CI run of commit ff2d4c7 (transistors, first integrator extracted, phase 0) gave 50.5, 40.5 and 54.8 dB at tt, slow_cold and fast_hot, so the row holds at every corner, by 0.5 dB at slow_cold. Three further starting phases at tt and slow_cold give these windows (the record-window note has the runs and the floor of each):

| Corner | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Median of four |
|---|---|---|---|---|---|
| tt | 50.5 | 45.6 | 45.5 | 50.7 | 48.1 |
| slow_cold | 40.5 | 56.1 | 39.4, miss | 44.1 | 42.3 |

The loop model of the same run gives, over 16 windows of 4096 clocks with the dither, medians of 34.5, 45.0 and 50.5 dB and least windows of 32.3, 40.0 and 42.7 dB at tt, slow_cold and fast_hot, against 33.5, 44.5 and 51.0 dB without it (the loop model guide, Dither in the loop). At tt the model lies 11 to 16 dB below every transistor window, as it did before the dither, so the model's ripple figure at tt is not used to judge the row.

## Two parts of the 138 kHz component

The line's 138 kHz bin holds the ripple as the loop shapes it, and quantization noise of the DC input that happens to fall in the bin. The two were separated, before the dither was built, by running sixteen ripple phases of eight 2048-clock windows each at every corner in the ideal loop model (karvane/model.py, with the loop values of that time: C1 21 pF, R2 16.7 kOhm, C2 8.6 pF, resonator 1.08 MOhm) and rotating each window back by its ripple phase. The mean of the rotated phasors is the part that follows the ripple, and the rest is the part that does not.

| Corner | Ripple shaped by the loop | Noise not tied to the ripple, rms per window | Median and worst of 128 windows |
|---|---|---|---|
| tt | 58.7 dB | 44.9 dB | 46.9 dB, 36.0 dB |
| slow_cold | 45.2 dB | 42.0 dB | 42.7 dB, 31.9 dB |
| fast_hot | 66.5 dB | 47.2 dB | 50.1 dB, 37.6 dB |

At tt and fast_hot a single window is set by the quantization noise in the bin. The ripple stirs that noise up: without ripple the tt loop settles into a clean limit cycle at 205 kHz with nothing near 138 kHz.

At slow_cold the ripple itself also reaches the line, about 11 dB more than a linear loop predicts. The part that follows the ripple equals the bridge duty times 50 mV times the noise transfer function at 138 kHz, where the comparator's gain is taken for the 138 kHz component. In the idle pattern of the DC input at slow_cold's 14 ns excess delay, that gain falls from 4.7 /V (tt) to 1.65 /V, so the loop suppresses the ripple less. This is the part that the dither restores.

Dead time of 2 to 4 ns, comparator hysteresis of 5 to 20 mV and on-resistance imbalance of the legs move these figures by a few dB at most, and none of them is the cause.

## Remedies tried in the model

Each cell gives the median and worst of eight 2048-clock windows and a 16,000-clock record at clock phase 0 in the ideal loop, and the in-band SQNDR median of eight windows of the sqndr stimulus. The dither in this table is a uniform random threshold, which was the model's stand-in before the cell was designed.

| Remedy | tt | slow_cold | fast_hot | SQNDR tt, slow_cold, fast_hot |
|---|---|---|---|---|
| Loop without dither | 42.8, 39.2, 49.9 | 42.1, 39.8, 43.7 | 53.6, 44.3, 84.6 | 69.4, 64.6, 65.9 |
| Comparator dither of 30 mV | 39.9, 37.0, 52.4 | 42.4, 34.3, 56.1 | 48.1, 39.9, 60.3 | 68.8, 65.7, 67.5 |
| Comparator dither of 100 mV | 44.5, 40.0, 55.2 | 39.1, 32.1, 52.2 | 44.1, 38.6, 59.5 | 63.7, 60.9, 63.4 |
| Resonator at 0.7 MOhm | 46.4, 42.3, 66.0 | 44.6, 41.9, 47.6 | 48.4, 41.0, 72.4 | 69.6, 66.4, 63.8 |
| Resonator at 1.4 MOhm | 49.8, 45.1, 67.2 | 39.6, 34.0, 42.9 | 49.6, 44.5, 70.8 | 68.9, 65.6, 70.3 |
| No resonator | 44.0, 37.8, 52.7 | 38.5, 35.4, 43.8 | 46.9, 39.1, 49.1 | 63.6, 60.7, 65.0 |
| Offset of 2 to 10 mV | 45.2 to 49.3 | 40.3 to 47.5 | 43 to 50 | unchanged |
| Rfb2 from 100 to 150 kOhm | 43.8 to 47.4 | 42.3 to 49.8, worst 34.5 to 38.7 | 46.6 to 56.2 | at least 65.6 at slow_cold |

A deliberate offset can't be used, because anything beyond 2 mV breaks the offset row, and moving the resonator zero towards 138 kHz costs SQNDR at fast_hot.

## Margin

The row holds, but not by the 3 dB that would make it independent of the window. At slow_cold the median of four windows is 42.3 dB and one window misses 40 dB. In the slow_cold windows the bins beside 138 kHz are as loud as the ripple bin or louder (floor_db of 35.2 to 44.8 dB), so what remains at 138 kHz is quantization noise at the band edge, which neither the dither nor a longer record removes. A record of 4096 clocks lowers that noise by 3 dB against 2048, and the dither is there to restore the comparator's gain for the ripple. Neither moves the noise transfer function at 138 kHz, which is weakest at slow_cold because its RC is 1.2 times typical. The RC tuning of both integrating capacitors brings the loop's coefficients back to typical at every corner, and it is the remedy left for this margin (signoff/pending, ripple_margin and rc_tuning).

Three attempts are recorded. The first cell (26 mV, 40 kOhm edge resistors) gave medians of 48.3 and 42.5 dB at tt and slow_cold over three phases and 42.2 dB at fast_hot in the sign-off phase. The present 20 mV cell gives the figures above. The model's sweep of the dither from 20 to 30 mV found no size that lifts the windows beyond the spread of the draws.
