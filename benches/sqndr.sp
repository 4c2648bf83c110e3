* Karvane in-band SQNDR bench

.include ../build/stimuli/sqndr.sp
.include loop_harness.sp

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc VDDH 0.2

* CAL rises after 46 clocks, and the tone starts on clock 800, after DONE at every corner
.param tcal=2.60417u

* Record of 2048 clocks after 150 to settle, 2998 clocks in all
.save v(LINEP) v(LINEN) v(CLK) v(COMP) v(RESET) v(FORCE) v(DONE) v(TUNE2) v(TUNE1) v(TUNE0) v(TUNE_FAIL)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 169.72374u 0 1n

.control
set num_threads=1
run
rusage all
linearize v(LINEP) v(LINEN) v(CLK) v(COMP) v(RESET) v(FORCE) v(DONE) v(TUNE2) v(TUNE1) v(TUNE0) v(TUNE_FAIL)
let line = v(LINEP) - v(LINEN)
let clk = v(CLK)
let comp = v(COMP)
let reset = v(RESET)
let force = v(FORCE)
let done = v(DONE)
let tune2 = v(TUNE2)
let tune1 = v(TUNE1)
let tune0 = v(TUNE0)
let tune_fail = v(TUNE_FAIL)
set wr_singlescale
set wr_vecnames
wrdata sqndr_nodes.txt line clk comp reset force done tune2 tune1 tune0 tune_fail
.endc
