* Karvane line tone bench

.include ../build/stimuli/tone.sp
.include loop_harness.sp

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc VDDH 0.2

* Record of 354 clocks after 120 to settle
.save v(LINEP) v(LINEN) v(vddsrc) v(vddhsrc) i(Vvdd) i(Vvddh)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 26.83424u 6.79348u 1n

.control
set num_threads=1
run
rusage all
let pvdd = -v(vddsrc)*i(Vvdd)
let pvddh = -v(vddhsrc)*i(Vvddh)
set wr_singlescale
set wr_vecnames
wrdata tone_supply.txt pvdd pvddh
linearize v(LINEP) v(LINEN)
let line = v(LINEP) - v(LINEN)
wrdata tone_line.txt line
.endc
