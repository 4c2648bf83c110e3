* Karvane supply ripple bench

.include ../build/stimuli/ripple.sp
.include loop_harness.sp

* Supplies through 0.2 ohm, 50 mV at 138 kHz on VDDH
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 DC {vddh} SIN({vddh} 50m 138k)
Rvddh vddhsrc VDDH 0.2

* Record of 4096 clocks, 32 ripple cycles, after 120 to settle
.save v(LINEP) v(LINEN)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 238.67754u 6.79348u 1n

.control
set num_threads=1
run
rusage all
linearize v(LINEP) v(LINEN)
let line = v(LINEP) - v(LINEN)
set wr_singlescale
set wr_vecnames
wrdata ripple_line.txt line
.endc
