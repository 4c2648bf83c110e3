# Comparator hysteresis from the set-reset latch

The first comparator drove the NAND set-reset latch straight from the StrongARM output nodes. With a 1 mV input that changed sign every few clocks, Q stayed at its old value at tt and at fast_hot. The latch loads its two inputs differently in each held state, because the NMOS stack under one NAND gate is conducting and the other is not, so the side that must fall to change the state carries more capacitance. This acts as a hysteresis of more than 1 mV.

The fix places two small inverters between each StrongARM output and the latch. Both StrongARM nodes then see the same load whatever the latch holds, and the 1 mV pattern is decided correctly at tt, slow_cold and fast_hot.
