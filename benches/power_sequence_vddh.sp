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
.save v(LINEP) v(LINEN) i(Vvddh) i(Vvdd)
.tran 7.07654n 19.66u

.control
set num_threads=1
run
rusage all

* Peaks before EN
let supply_current = abs(i(Vvddh))
let line_voltage = abs(v(LINEP) - v(LINEN))
meas tran peak_vddh_a max supply_current from=0 to=13.9u
meas tran peak_line_v max line_voltage from=0 to=13.9u
let peak_shoot_through_ma = 1000 * peak_vddh_a
let line_dc_mv = 1000 * peak_line_v

* Supply currents with both supplies up, the clock running and EN low
meas tran standby_vdd_a avg i(Vvdd) from=12.5u to=13.9u
meas tran standby_vddh_a avg i(Vvddh) from=12.5u to=13.9u
let standby_vdd_ua = -1e6 * standby_vdd_a
let standby_vddh_ua = -1e6 * standby_vddh_a
print peak_shoot_through_ma line_dc_mv standby_vdd_ua standby_vddh_ua
.endc
