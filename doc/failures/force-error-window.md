# FORCE error read the decay of the line current

The calibration bench read the FORCE error as the bridge mean over clocks 16 to 40 after SHORT, while the integrators sit in the settle reset. The line inductors still carry the current that closed-loop operation left at SHORT, and its decay through the switches' on-resistance moves the bridge mean over those clocks by up to 0.9 mV. The figure therefore depended on the loop's state at SHORT. Two runs of the same tt sample that differ only in when CAL rises read 0.13 and 0.92 mV for sample 2, and 0.55 and 0.25 mV for sample 1.

During the search steps the bridge mean is steady, within 0.04 mV from step to step, and the same in both runs (-0.30 mV for sample 1, 0.07 mV for sample 2). That is the FORCE error that the search integrates.

Fix: the bench now takes the FORCE error as the bridge mean from the end of the settle to the last decision. The amplifier offsets are still read in clocks 16 to 40 of the settle reset, where the follower outputs have settled to within 0.02 mV.
