* Karvane comparator thresholds

.include $header
.include $netlist

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc vdd 0.2

* Clock through 50 ohm with 1 ns edges
Vclk clksrc 0 PULSE(0 {vdd} $clock_start 1n 1n 27.30616n 56.61232n)
Rclk clksrc clk 50

* Slow differential ramps through 500 ohm
Vinp inpsrc 0 PWL($input_p)
Vinn innsrc 0 PWL($input_n)
Rinp inpsrc inp 500
Rinn innsrc inn 500

* Comparator with the clock buffer and the multiplexer as in the top level
Ven en 0 {vdd}
Xclock clk clki vdd 0 clock_buffer
Xcomp inp inn clki comp compb vdd 0 comparator
Xmux comp compb clki 0 en lega legb vdd 0 bridge_mux

* Wire estimates, and the shifter inputs
Cwire_inp inp 0 30f
Cwire_inn inn 0 30f
Cwire_clki clki 0 30f
Cwire_comp comp 0 20f
Cwire_compb compb 0 20f
Cload_lega lega 0 30f
Cload_legb legb 0 30f

* Tighter tolerance
* At the header's reltol of 1e-3 the StrongARM decides at random for inputs within
* about 9 mV, which would read as a threshold spread.
.option reltol=1e-4

* Start with the latch in a known state
.nodeset v(comp)=0 v(compb)={vdd}

.save v(clki) v(comp) v(inpsrc) v(innsrc)
.tran 1n $stop

.control
set num_threads=1
run
let clock = v(clki)
let decision = v(comp)
let input = v(inpsrc) - v(innsrc)
set wr_singlescale
set wr_vecnames
wrdata $record clock decision input
.endc

.end
