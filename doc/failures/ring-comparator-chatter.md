# Comparator chatter at a ring crossing

The first cut of the ring measurement ended its count at the first change of COMP in the right direction. In a calibration bench run of that cut at tt on transistors (its run folder was not kept), three of four mismatch samples counted 106 to 113 clocks instead of about 210 and set TUNE_FAIL. Near a crossing of the ring the comparator decided one clock in the wrong direction and then came back, so the count ended on that flip, about half a period early.

The calibration bench at tt (`signoff sim signoff/karvane.toml calibration --corner tt`, run in build/work_lead/cal_tt) shows the flips with the present logic. COMP read where the logic reads it goes 1, 0, 1, 0 at one crossing in samples 1, 3 and 4, while the second integrator's output falls by about 10 mV per clock through 20, 10 and 0 mV. Sample 2 has no flip. The comparator's hysteresis from the block deck is 13 uV, so the flips are not the latch's memory. A disturbance of about 10 mV at the comparator input while the bridge runs in FORCE is the likely cause. It has not been found.

A change of COMP now counts only once COMP has held the new level for two consecutive logic clocks, in the logic and in the loop model alike, and the change is dated at the first of those clocks. Both ends of the count are dated the same way, so the filter costs at most two clocks of error in a count of about 210, well inside the 15-clock spacing of the thresholds. With the filter, the four samples at tt counted 209 to 212 clocks and kept code 3 with TUNE_FAIL low. The bench prints the number of one-clock flips it finds as ring_glitches.

The filter does not cover every sample. In the clean-clone CI run of commit 3b785c2, mismatch sample 1 at fast_hot counted 78 clocks and kept code 3 with TUNE_FAIL high, while samples 2 to 4 counted 155 to 168 and picked code 7. In that sample the second integrator's output rang between 25 and 470 mV, COMP changed where the output passed about 160 mV in both directions, and near 40 to 70 mV on the way down COMP read 1, 0, 1, 1, so the filter accepted a change half a period early. The sample's comparator offset from the block deck is -14 mV, so a threshold near 160 mV is not the comparator's own. The cause is not yet found, and the count stays open in the pending list (rc_tuning).
