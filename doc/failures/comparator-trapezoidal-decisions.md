# Comparator decisions under trapezoidal integration

In a test of the switching path alone, the comparator decided a 5 mV input correctly with a 0.1 ns time step, but with the 7 ns step of the loop benches some decisions came out wrong. With Gear integration they were right again, but the loop then cost 1.3 CPU seconds per clock instead of 0.5, so the benches kept the trapezoidal method and the 7 ns step, on the reading that only decisions within a few mV of the threshold were at stake.

That reading was wrong. In the model bench's transistor run of the tone stimulus at fast_hot (474 clocks, -6 dBFS 100 kHz, the first integrator extracted), 28 of the 354 recorded clocks carried a decision that reverted 6 to 10 ns after the clock, while the second integrator stood 100 to 200 mV from the threshold. At each of them the simulator took a step of about 1 ns across a bridge edge, and in that one step the StrongARM's two output nodes moved from the rails to 0.9 and 1.0 V, rang, and settled back. The buffered node dipped long enough to flip the set-reset latch, so the bridge ran a pulse of about 4 ns and the loop lost that clock's decision. A latch that holds a static state does not do this, so the flip is the integration method's and not the circuit's. With it, the second integrator's peak-to-peak swing read 1.27 V in one run and 1.54 V in another of the same deck, where the loop without lost decisions gives 1.06 to 1.11 V.

| Tone run at fast_hot, 354 clocks | Reverted decisions | int2 peak to peak | CPU s |
|---|---|---|---|
| trapezoidal, 7 ns largest step (the loop benches until now) | 28 | 1.27 V, 1.54 V | 490 |
| trapezoidal, 1 ns largest step | 0 | 1.11 V | 505 |
| Gear, 7 ns largest step | 0 | 1.06 V | 816 |

The same count at tt and slow_cold with the 7 ns step found no reverted decision in 354 clocks each. The runs were made by hand in a scratch folder from the model bench's deck of a sign-off run of commit b0d9ef2.

Fix: every bench that runs the loop (tone, fullscale, ripple, sqndr, calibration, cost, and the model bench's transistor run) now sets a 1 ns largest step, which cost about the same CPU time in the runs above. The power sequence benches keep the 7 ns step, because their rows end before EN starts the loop.
