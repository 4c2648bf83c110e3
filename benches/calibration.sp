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

* Run of at most 1240 clocks
* The ring lasts up to 1.5 periods after the kick, 390 clocks at slow_cold, so the trimmed
* window still ends inside the run at every corner. The run stops 290 clocks after DONE rises,
* 8 clocks after the trimmed window ends, so a corner whose ring ends early simulates no more.
.save v(OUTP) v(OUTN) v(LINEP) v(LINEN) v(SHORT) v(DONE) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(SIGN)
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.save v(CLK) v(COMP) v(RESET) v(FORCE) v(TUNE2) v(TUNE1) v(TUNE0) v(TUNE_FAIL)
* Largest step 1 ns: with the 7 ns default the trapezoidal method can flip the
* comparator's latch at a bridge edge, a decision that the circuit does not make
.tran 7.07654n 70.19928u 0 1n

.control
set num_threads=1
* Pause when SHORT rises, then when it falls at the end of the ring, then when DONE rises 8
* clocks later; DONE is low in between, so its first rise after the ring is the one that counts.
* A pause changes no time step before it, but the closed loop after the pause at DONE can
* take another draw of its trimmed window. A run whose DONE never rises goes on to the end,
* and the resume after it starts the transient again from zero, so that run costs twice its
* time before the post rejects it for the missing DONE.
stop when v(SHORT) > 0.9
run
delete all
stop when v(SHORT) < 0.9
resume
delete all
stop when v(DONE) > 0.9
resume
let tend = time[length(time) - 1] + 290 * 56.61232n
set tend = "$&tend"
delete all
stop when time > $tend
resume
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
let clk = v(CLK)
let comp = v(COMP)
let reset = v(RESET)
let force = v(FORCE)
let tune2 = v(TUNE2)
let tune1 = v(TUNE1)
let tune0 = v(TUNE0)
let tune_fail = v(TUNE_FAIL)
set wr_singlescale
set wr_vecnames
wrdata calibration_nodes.txt outp outn linep linen short done trim4 trim3 trim2 trim1 trim0 sign out1p out1n out2p out2n clk comp reset force tune2 tune1 tune0 tune_fail
.endc
