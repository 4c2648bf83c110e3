# Calibration logic checks

The calibration logic (karvane_cal) has three checks of its own besides the whole-loop benches, where it runs under d_cosim. Each is a command bench of signoff/karvane.toml with its rows at one corner, because no analog corner bears on them.

## Self-checking bench and reset test

`make logic_bench` (scripts/logic_bench.sh) builds logic/karvane_cal_tb.sv with Verilator and logic/karvane_cal_reset_tb.sv with Icarus Verilog, runs both in build/logic/ and prints `failures` and `unknown_outputs`.

The self-checking bench drives karvane_cal around a model of the analog side. The model holds an input-referred offset and decides COMP from the offset plus the trim DAC's current for the code on TRIM, SIGN and ROUND, with the half-LSB shift of ROUND, the 9 % of the input that leaks through the input short, and ties at exact half-LSB offsets forced both ways. A monitor compares the fifteen outputs of the search with the expected schedule on every clock, and every search's held code with the nearest code to its offset. In run it also compares the four dither outputs on every clock with the bench's own reference LFSR, which RST_N seeds and every clock advances, and in every other mode it requires all four low. A second monitor checks on every clock that TUNE is at code 3 whenever FULL is low and that FULL changes only on a clock with RESET high before or after it, and every complete search must hold FULL low for exactly its five small-part integrations (160 clocks). Every search must find the dither running on its last run clock and off on its first settle clock. The cases are the period of the reference sequence (2^23 - 1 clocks), the power-on reset, CAL while EN is low, CAL during start-up, the dither levels over 131,072 run clocks, a sweep of offsets from -34 to +34 mV in 0.25 mV steps, 200 seeded random offsets, CAL held high, CAL pulsed again during a search, EN falling in run and at thirteen points of a search (four of them while a step integrates), and RST_N at nine points of a search and once in run. In the level case each of the four levels (-3, -1, +1 and +3 units) must take a quarter of the clocks within 3 % and the mean must stay within 0.02 units. A random sequence spreads them by about 0.5 % and 0.003 units (1 sigma), so a stuck bit or a short cycle falls far outside, while a wrong tap is caught by the reference.

| Figure | Value |
|---|---|
| Searches completed, checks, clocks | 570, 1,146,028, 286,067 |
| Dither against the reference | 138,821 run clocks |
| Dither checked off | 45 clocks under RST_N, 5,039 disabled or finishing, 208 in start-up, 30,561 in settle and step resets, 111,404 integrating |
| Searches with the dither off from the first settle clock | 592, aborted searches included |
| Levels -3, -1, +1, +3 over 131,072 run clocks | 32,682, 32,894, 32,815, 32,681, mean -0.0006 units |
| failures, unknown_outputs | 0, 0 |

These figures come from scripts/logic_bench.sh on the RTL of the working tree after commit 326ddb0, run in build/work_logic/bench. The whole run took 12 seconds, 3.6 of them in the Verilator bench and most of the rest in its build.

The reset test asserts RST_N before any clock with every other input unknown, then for each of the eight levels of EN, CAL and COMP resets with the inputs unknown, releases RST_N and clocks 16 times. It counts every output bit that is unknown or floating, 19 bits in each of 177 samples. A missing reset of the held code, the held sign, DONE, ROUND, FULL or TUNE makes it fail, and so does a missing seed of the dither sequence, because the levels with EN high reach 6 clocks of run. Missing resets of the state, the counter, the trial bit or the working register do not reach an output, because the logic clears them while the synchronized EN is low.

## OpenROAD flow

`make flow` (flow/run.sh) takes karvane_cal through the stock OpenROAD flow on sky130hd in build/flow/ and prints `violations` (routing DRC plus antenna violations after detailed routing), `slack_slow_ns` and `slack_fast_ns`. The clock is the loop clock (56.61 ns), every input and output has a delay of 20 % of the period, and a 5 % derate (early 0.95, late 1.05) applies in the flow and in the final timing. The flow repairs at both corners (ss 100 C 1.60 V and ff -40 C 1.95 V). The final slacks come from OpenSTA on the routed netlist and its parasitics, with one Liberty loaded at a time.

| Figure | Value |
|---|---|
| Die, core | 103.0 x 103.0 um, 100.3 x 97.9 um |
| Cells | 289 logic cells (75 flip-flops) and 133 taps, 37.4 % utilization |
| Routing and antenna violations | 0 |
| Worst slack at the slow corner (setup 42.78 ns, hold 0.647 ns) | 0.647 ns |
| Worst slack at the fast corner (setup 44.54 ns, hold 0.198 ns) | 0.198 ns |

These figures come from flow/run.sh on the working tree after commit 326ddb0, with the four dither outputs, run in build/work_logic/flow. The 23 flip-flops of the LFSR and the four dither flip-flops take the count from 48 to 75, and the worst hold path at both corners is now a flop-to-flop shift of the LFSR, tied at the fast corner with the EN synchronizer. The three TUNE bits leave synthesis as tie cells, because no tuning loads another code yet. The run took 98 seconds on 2 cores.

Note these points if you change the flow:

- The flow reads the synthesis period from the SDC's text, so flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS. A period given through a Tcl variable leaves synthesis without a target.
- With no violations the route DRC report and the antenna log are empty files, so the script takes the counts from the route metrics (5_2_route.json) and checks them against both reports.
- OpenSTA's `worst_slack` returns 1e30 when no path is timed, so flow/slack.tcl fails on a non-finite slack and on any warning from `check_setup`.
- The kit's Liberty has no file at the analog slow corner (-40 C, 1.71 V). The flow uses ss 100 C 1.60 V and ff -40 C 1.95 V, the slow and fast corners that signoff uses for sky130hd.
