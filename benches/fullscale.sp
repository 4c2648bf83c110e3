* Karvane full-scale swing bench

.include ../build/stimuli/fullscale.sp
.include loop_harness.sp

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc VDDH 0.2

* Record of 354 clocks after 120 to settle
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(VDD)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 26.83424u 6.79348u 1n

.control
set num_threads=1
run
rusage all
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let out2p = v(xdut.out2p)
let out2n = v(xdut.out2n)
let supply = v(VDD)
set wr_singlescale
set wr_vecnames
wrdata fullscale_nodes.txt out1p out1n out2p out2n supply
.endc
