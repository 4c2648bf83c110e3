# Leg pulse-width mismatch from the FORCE multiplexer

The first bridge_mux formed each leg as NOT(FORCE.CLKI + force_b.D + CLKI.D), with D equal to Q or QB, and used the consensus term CLKI.D to avoid a runt pulse when FORCE changes. In FORCE, this makes the CLKI path of each leg depend on the comparator state, because the consensus branch adds a parallel pull-down on the leg whose D is high. With the comparator input held at one sign, the two legs' high times differed by 70 ps at tt, against a budget of 20 ps. An AOI22 without the consensus term still left 31 ps, because the PMOS gated by D sat in parallel with the select PMOS.

The multiplexer now gates the clock once, in a NAND of CLKI, FORCE and EN that both legs share, and gates Q and QB in their own NAND gates. Each leg's output NAND then sees the same clock node, and in FORCE its other input is held high whatever the comparator decides. The cost is a possible drop of one gate delay on a leg when FORCE falls. The level shifter no longer has an input delay to absorb it, and this case has not been simulated on its own. The leg difference that remains is read as force_error_mv in the calibration bench.
