# Integrator reset that saturated the OTA

The first reset shorted the two outputs of each integrator together and the two summing nodes together. With the summing nodes forced equal, the OTA's own offset drove its first stage to one rail, the output common mode of the first integrator fell from 0.9 V to 0.72 V, and about 90 mV stayed across the outputs. When the reset let go, the first integrator output jumped by about 180 mV in one clock. In the calibration bench at tt with mismatch, that step outweighed the offset being measured, so the sign and magnitude decisions followed the step, and two of four samples ended with trim codes of -16 and 24 and offsets of 14 and 17 mV.

Each reset switch now shorts one integrating capacitor, so in reset the OTA works as a follower and its internal nodes stay at their operating point.
