# Supply ripple at the line

The ripple row holds the line's 138 kHz component to 40 dB below a 50 mV, 138 kHz ripple on VDDH, with a half-scale DC input. The ripple bench measures it over one 2048-clock record. This note explains what sets that component, from runs of the ideal loop model (karvane/model.py) with the present loop values (C1 21 pF, R2 16.7 kOhm, C2 8.6 pF, resonator 1.08 MOhm), and what it would take to give the row margin. Every figure here comes from the model unless it names a transistor run.

## Two parts of the 138 kHz component

The line's 138 kHz bin holds the ripple as the loop shapes it, and quantization noise of the DC input that happens to fall in the bin. The two were separated by running sixteen ripple phases of eight windows each at every corner and rotating each window back by its ripple phase. The mean of the rotated phasors is the part that follows the ripple, and the rest is the part that does not.

| Corner | Ripple shaped by the loop | Noise not tied to the ripple, rms per window | Median and worst of 128 windows |
|---|---|---|---|
| tt | 58.7 dB | 44.9 dB | 46.9 dB, 36.0 dB |
| slow_cold | 45.2 dB | 42.0 dB | 42.7 dB, 31.9 dB |
| fast_hot | 66.5 dB | 47.2 dB | 50.1 dB, 37.6 dB |

At tt and fast_hot a single window is set by the quantization noise in the bin, which is why two clock phases of one transistor run at tt read 44.0 dB and 35.7 dB. The ripple stirs that noise up: without ripple the tt loop settles into a clean limit cycle at 205 kHz with nothing near 138 kHz.

At slow_cold the ripple itself also reaches the line, about 11 dB more than a linear loop predicts. The part that follows the ripple equals the bridge duty times 50 mV times the noise transfer function at 138 kHz, where the comparator's gain is taken for the 138 kHz component. In the idle pattern of the DC input at slow_cold's 14 ns excess delay, that gain falls from 4.7 /V (tt) to 1.65 /V, so the loop suppresses the ripple less. The gain depends strongly on the operating point and the delay: the same corner with VDDH at 3.1 V gives 73 dB, and 6 ns of delay gives 53 dB.

Dead time of 2 to 4 ns, comparator hysteresis of 5 to 20 mV and on-resistance imbalance of the legs (all added to the model) move these figures by a few dB at most, and none of them is the cause.

## Remedies tried in the model

Each cell gives the median and worst of eight 2048-clock windows and a 16,000-clock record, at clock phase 0, and the in-band SQNDR median of eight windows of the sqndr stimulus.

| Remedy | tt | slow_cold | fast_hot | SQNDR tt, slow_cold, fast_hot |
|---|---|---|---|---|
| Present loop | 42.8, 39.2, 49.9 | 42.1, 39.8, 43.7 | 53.6, 44.3, 84.6 | 69.4, 64.6, 65.9 |
| Comparator dither of 30 mV | 39.9, 37.0, 52.4 | 42.4, 34.3, 56.1 | 48.1, 39.9, 60.3 | 68.8, 65.7, 67.5 |
| Comparator dither of 100 mV | 44.5, 40.0, 55.2 | 39.1, 32.1, 52.2 | 44.1, 38.6, 59.5 | 63.7, 60.9, 63.4 |
| Resonator at 0.7 MOhm | 46.4, 42.3, 66.0 | 44.6, 41.9, 47.6 | 48.4, 41.0, 72.4 | 69.6, 66.4, 63.8 |
| Resonator at 1.4 MOhm | 49.8, 45.1, 67.2 | 39.6, 34.0, 42.9 | 49.6, 44.5, 70.8 | 68.9, 65.6, 70.3 |
| No resonator | 44.0, 37.8, 52.7 | 38.5, 35.4, 43.8 | 46.9, 39.1, 49.1 | 63.6, 60.7, 65.0 |
| Offset of 2 to 10 mV | 45.2 to 49.3 | 40.3 to 47.5 | 43 to 50 | unchanged |
| Rfb2 from 100 to 150 kOhm | 43.8 to 47.4 | 42.3 to 49.8, worst 34.5 to 38.7 | 46.6 to 56.2 | at least 65.6 at slow_cold |

With four phases pooled, the record length and the estimator give these medians and worst windows:

| Setting | tt | slow_cold | fast_hot |
|---|---|---|---|
| Present loop, 2048 clocks | 42.8, 39.2 | 42.1, 39.8 | 53.6, 44.3 |
| Present loop, 4096 clocks | 50.2, 44.1 | 43.2, 38.8 | 54.8, 44.2 |
| Comparator dither of 20 mV, 4096 clocks | 51.1, 44.2 | 49.4, 40.9 | 56.7, 41.6 |

A deliberate offset can't be used, because anything beyond 2 mV breaks the offset row, and moving the resonator zero towards 138 kHz costs SQNDR at fast_hot.

## What would give the row margin

A pseudo-random dither of 20 to 30 mV at the comparator threshold, for example a small current from a linear-feedback shift register into the second integrator's summing nodes, restores the comparator's gain at slow_cold and lifts the part that follows the ripple from 45 dB to about 55 dB, at a cost of less than 1 dB of SQNDR. Together with a 4096-clock ripple record it brings the slow_cold median to 49 dB, but the worst window of the ideal loop still sits near 40 dB. The noise that a second-order one-bit loop at an oversampling ratio of 64 leaves at the 138 kHz band edge is about 41 to 48 dB below 50 mV in each window, so reliable margin would need an architecture change: a third-order loop, a three-level bridge or a faster clock.

The dither is a new block and a new logic output, so it is an architecture change that needs the plan's review before it is built. It has not been built. The 4096-clock record would double the longest bench of the sign-off run, which already sets its length. The ripple bench therefore keeps its 2048-clock record, and the shortfall in margin is listed in signoff/pending.
