# Trim bias current came out at 2.9 uA

The 2 uA IB_TRIM output of the bias cell was first a single PMOS of one fifth of the reference width (1.6 um). It delivered 2.9 uA at typical, because the threshold of such a narrow device differs from that of the 8 um reference.

The output is now a stack of four wide devices on the reference gate. Four units of the full width gave 2.2 uA and five gave 1.8 uA, so the four units are 7.2 um wide, which gives 2.0 uA at typical.
