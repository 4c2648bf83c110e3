# Calibration logic checks

The calibration logic (karvane_cal) has three checks of its own besides the whole-loop benches, where it runs under d_cosim. Each is a command bench of signoff/karvane.toml with its rows at one corner, because no analog corner bears on them.

## Self-checking bench and reset test

`make logic_bench` (scripts/logic_bench.sh) builds logic/karvane_cal_tb.sv with Verilator and logic/karvane_cal_reset_tb.sv with Icarus Verilog, runs both in build/logic/ and prints `failures` and `unknown_outputs`.

The self-checking bench drives karvane_cal around a model of the analog side. The model holds an input-referred offset and decides COMP from the offset plus the trim DAC's current for the code on TRIM, SIGN and ROUND, with the half-LSB shift of ROUND, the 9 % of the input that leaks through the input short, and ties at exact half-LSB offsets forced both ways. A monitor compares all fifteen output bits with the expected schedule on every clock, and every search's held code with the nearest code to its offset. A second monitor checks on every clock that TUNE is at code 3 whenever FULL is low and that FULL changes only on a clock with RESET high before or after it, and every complete search must hold FULL low for exactly its five small-part integrations (160 clocks). The cases are the power-on reset, CAL while EN is low, CAL during start-up, a sweep of offsets from -34 to +34 mV in 0.25 mV steps, 200 seeded random offsets, CAL held high, CAL pulsed again during a search, EN falling in run and at thirteen points of a search (four of them while a step integrates), and RST_N at nine points of a search and once in run. A whole run takes about 20 seconds, most of it the Verilator build.

The reset test asserts RST_N before any clock with every other input unknown, then for each of the eight levels of EN, CAL and COMP resets with the inputs unknown, releases RST_N and clocks 16 times. It counts every output bit that is unknown or floating. A missing reset of the held code, the held sign, DONE, ROUND, FULL or TUNE makes it fail. Missing resets of the state, the counter, the trial bit or the working register do not reach an output, because the logic clears them while the synchronized EN is low.

## OpenROAD flow

`make flow` (flow/run.sh) takes karvane_cal through the stock OpenROAD flow on sky130hd in build/flow/ and prints `violations` (routing DRC plus antenna violations after detailed routing), `slack_slow_ns` and `slack_fast_ns`. The clock is the loop clock (56.61 ns), every input and output has a delay of 20 % of the period, and a 5 % derate (early 0.95, late 1.05) applies in the flow and in the final timing. The flow repairs at both corners (ss 100 C 1.60 V and ff -40 C 1.95 V). The final slacks come from OpenSTA on the routed netlist and its parasitics, with one Liberty loaded at a time.

| Figure | Value |
|---|---|
| Die, core | 87.8 x 87.8 um, 85.1 x 81.6 um |
| Cells | 230 logic cells (48 flip-flops) and 96 taps, 37.5 % utilization |
| Routing and antenna violations | 0 |
| Worst slack at the slow corner (setup 42.59 ns, hold 0.678 ns) | 0.678 ns |
| Worst slack at the fast corner (setup 44.51 ns, hold 0.208 ns) | 0.208 ns |

These figures come from flow/run.sh on the working tree after commit 2d57ecb, with the FULL and TUNE outputs. The three TUNE bits leave synthesis as tie cells, because no tuning loads another code yet. A run takes about 4 minutes on 2 cores, a third of it in pin access.

Note these points if you change the flow:

- The flow reads the synthesis period from the SDC's text, so flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS. A period given through a Tcl variable leaves synthesis without a target.
- With no violations the route DRC report and the antenna log are empty files, so the script takes the counts from the route metrics (5_2_route.json) and checks them against both reports.
- OpenSTA's `worst_slack` returns 1e30 when no path is timed, so flow/slack.tcl fails on a non-finite slack and on any warning from `check_setup`.
- The kit's Liberty has no file at the analog slow corner (-40 C, 1.71 V). The flow uses ss 100 C 1.60 V and ff -40 C 1.95 V, the slow and fast corners that signoff uses for sky130hd.
