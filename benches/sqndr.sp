* Karvane in-band SQNDR bench

.include ../build/stimuli/sqndr.sp
.include loop_harness.sp

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc VDDH 0.2

* Record of 2048 clocks after 150 to settle
.save v(LINEP) v(LINEN)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 124.43388u 8.49185u 1n

.control
set num_threads=1
run
rusage all
linearize v(LINEP) v(LINEN)
let line = v(LINEP) - v(LINEN)
set wr_singlescale
set wr_vecnames
wrdata sqndr_line.txt line
.endc
