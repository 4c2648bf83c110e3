* Karvane power sequence bench, VDDH first

.include ../build/stimuli/power_sequence.sp
.include loop_harness.sp

* Supplies ramped in turn through 0.2 ohm
Vvdd vddsrc 0 PWL(0 0 8u 0 9u {vdd})
Vvddh vddhsrc 0 PWL(0 0 0.5u 0 2.5u {vddh})
Rvdd vddsrc VDD 0.2
Rvddh vddhsrc VDDH 0.2

* Clock, reset and EN once both supplies are up
.param tclock=10.02u treset=11u tenable=14u

* Supply ramps, then 100 clocks of operation
.save v(LINEP) v(LINEN) i(Vvddh)
.tran 7.07654n 19.66u

.meas tran peak_vddh_a max par('abs(i(Vvddh))') from=0 to=13.9u
.meas tran peak_line_v max par('abs(v(LINEP)-v(LINEN))') from=0 to=13.9u
.meas tran peak_shoot_through_ma param='1000*peak_vddh_a'
.meas tran line_dc_mv param='1000*peak_line_v'

.control
set num_threads=1
run
.endc
