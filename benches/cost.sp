* Karvane simulation cost bench

.include ../build/stimuli/tone.sp
.include loop_harness.sp

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc VDDH 0.2

* Fifty clocks from power-up
.save v(LINEP) v(LINEN)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 2.830616u 0 1n

.control
set num_threads=1
run
rusage all
.endc
