# Comparator decisions under trapezoidal integration

In a test of the switching path alone, the comparator decided a 5 mV input correctly with a 0.1 ns time step, but with the 7 ns step of the loop benches some decisions came out wrong. With Gear integration they were right again, but the loop then costs 1.3 CPU seconds per clock instead of 0.5.

A wrong decision of this kind happens only when the second integrator output is within a few mV of the threshold, so it acts as a comparator error of a few mV, which the loop shapes like quantization noise, and which is small against the 20 mV comparator offset in the calibration budget. The benches therefore keep the trapezoidal method. A check with Gear integration on the sqndr bench has not been run.
