# Integrator swing at fast_hot

With C1 at 14 pF and C2 at 6.6 pF, the fullscale bench at fast_hot gave 94.7 mV of headroom against the 250 mV row. Both integrators swung about 2.8 V peak to peak differentially, and the record showed bursts of about ±1.5 V on the second integrator near the peaks of the 0 dBFS tone (clocks 40, 120, 210 and 330 of the record), between stretches of about ±1 V. The ideal loop model with the same values gives a largest differential output of 1.24 V for the first integrator and 1.04 V for the second at VDDH 3.6 V and low passives. The transistor outputs therefore came within about 0.25 V of the rails, where the output stage of each OTA loses gain, the loop lost its filter gain for a few clocks, and the states ran further.

The integrating capacitors were scaled up and the resistors that read the states were scaled down by the same factor, so the noise transfer function is unchanged. C1 is now 21 pF (1.5 times) with R2 at 16.7 kOhm, and C2 is 8.6 pF (1.3 times) with the resonator at 1.08 MOhm. In the ideal model at the fast crossing (VDDH 3.6 V, low passives, 6 ns delay) the largest differential outputs are then 0.83 V and 0.80 V, about 0.42 V on each output, which leaves about 0.43 V at VDD 1.71 V.
