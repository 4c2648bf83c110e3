* Karvane offset calibration bench

.include ../build/stimuli/calibration.sp
.include loop_harness.sp
.param mc_mm_switch=1

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc VDDH 0.2

* CAL rises after 283 clocks
* The loop closes 12.5 clocks after EN, and the untrimmed window starts 16 clocks later
* and ends one clock before SHORT, which follows CAL by 2.5 clocks.
.param tcal=16.02129u

* Whole run of 820 clocks, ending half a clock after the trimmed window
.save v(OUTP) v(OUTN) v(LINEP) v(LINEN) v(SHORT) v(DONE) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(SIGN)
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 46.42210u 0 1n

.control
set num_threads=1
run
rusage all
let outp = v(OUTP)
let outn = v(OUTN)
let linep = v(LINEP)
let linen = v(LINEN)
let short = v(SHORT)
let done = v(DONE)
let trim4 = v(TRIM4)
let trim3 = v(TRIM3)
let trim2 = v(TRIM2)
let trim1 = v(TRIM1)
let trim0 = v(TRIM0)
let sign = v(SIGN)
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let out2p = v(xdut.out2p)
let out2n = v(xdut.out2n)
set wr_singlescale
set wr_vecnames
wrdata calibration_nodes.txt outp outn linep linen short done trim4 trim3 trim2 trim1 trim0 sign out1p out1n out2p out2n
.endc
