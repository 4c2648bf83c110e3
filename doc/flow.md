# Calibration logic checks

The calibration logic (karvane_cal) has three checks of its own besides the whole-loop benches, where it runs under d_cosim. Each is a command bench of signoff/karvane.toml with its rows at one corner, because no analog corner bears on them.

## Self-checking bench and reset test

`make logic_bench` (scripts/logic_bench.sh) builds logic/karvane_cal_tb.sv with Verilator and logic/karvane_cal_reset_tb.sv with Icarus Verilog, runs both in build/logic/ and prints `failures` and `unknown_outputs`.

The self-checking bench drives karvane_cal around a model of the analog side. The model holds an input-referred offset and decides COMP from the offset plus the trim DAC's current for the code on TRIM, SIGN and ROUND, with the half-LSB shift of ROUND, the 9 % of the input that leaks through the input short, and ties at exact half-LSB offsets forced both ways. During the ring the bench feeds COMP from a planned sequence of samples instead (a square ring of a given period, phase and starting level, with chatter where a case asks for it, or changes placed at chosen samples), and its own reference of the ring measurement gives the count, the code, TUNE_FAIL and the clock on which the ring ends. A monitor compares all sixteen non-dither outputs with the expected schedule on every clock, including the kick's DAC value, TUNE at code 3 through the search and the ring and the held tuning code at every other time. Every search's held code is compared with the nearest code to its offset. In run it also compares the four dither outputs on every clock with the bench's own reference LFSR, which RST_N seeds and every clock advances, and in every other mode it requires all four low. A second monitor checks on every clock that TUNE is at code 3 whenever FULL is low and that FULL changes only on a clock with RESET high before or after it, and every complete search must hold FULL low for exactly its five small-part integrations (160 clocks). Every search must find the dither running on its last run clock and off on its first settle clock.

The cases of the offset search are the period of the reference sequence (2^23 - 1 clocks), the power-on reset, CAL while EN is low, CAL during start-up, the dither levels over 131,072 run clocks, a sweep of offsets from -34 to +34 mV in 0.25 mV steps, 200 seeded random offsets, CAL held high, CAL pulsed again during a search, and EN falling in run. Each of these searches rings at a seeded period of 150 to 290 clocks. In the level case each of the four levels (-3, -1, +1 and +3 units) must take a quarter of the clocks within 3 % and the mean must stay within 0.02 units. A random sequence spreads them by about 0.5 % and 0.003 units (1 sigma), so a stuck bit or a short cycle falls far outside, while a wrong tap is caught by the reference.

The cases of the ring measurement are these:

- every period from 126 to 304 clocks at a drawn phase, with the starting level alternating
- a 209-clock ring at 20 phases against the kick, both starting levels
- rings of 400, 700 and 1200 clocks and flat COMP at both levels, which must fail and keep the previous code, followed by passing rings that clear TUNE_FAIL
- counts of 129 to 131, 299 to 301 and each threshold minus one, at and plus one, some with a first half as short as the hold
- a count of 300 whose third change is accepted on sample 559 (passes) and on sample 560 (gives up)
- one-clock chatter before and after a crossing, and changes held for exactly 2 samples, at the first, second or third crossing or at all of them, at 140, 209 and 290 clocks
- 100 drawn rings of 120 to 320 clocks with random chatter at every crossing
- EN falling at 21 points of a search, 10 of them in the ring reset, kick, ring and finish, after a previous calibration that passed or failed
- RST_N at 12 points of a search, 5 of them in the ring reset, kick, ring and finish, after a calibration that failed, and once in run

The kick must be seen from all 64 held codes, which the offset sweep reaches.

| Figure | Value |
|---|---|
| Searches completed, checks, clocks | 1,019, 2,816,237, 703,278 |
| Rings completed, passed, failed | 1,023, 941, 82 |
| Codes 0 to 7 loaded | 226, 157, 93, 137, 68, 50, 65, 145 |
| Dither against the reference | 141,610 run clocks |
| Dither checked off | 57 clocks under RST_N, 8,685 disabled or finishing, 296 in start-up, 56,549 in settle, step and ring resets, 496,095 integrating or ringing |
| Searches with the dither off from the first settle clock | 1,052, aborted searches included |
| Levels -3, -1, +1, +3 over 131,072 run clocks | 32,678, 32,905, 32,811, 32,678, mean -0.0007 units |
| failures, unknown_outputs | 0, 0 |

These figures come from scripts/logic_bench.sh on the RTL of the working tree after commit 6a7ffd6 with the ring measurement, run in build/work_logic/bench. The whole run took 27 seconds, 10 of them in the Verilator bench and most of the rest in its build.

Planted slips, each on a scratch copy of the RTL outside the tree, were all caught by this bench: counting t3 as the next change in either direction, no hold filter (a hold of one sample), a threshold off by one (count at or below T_k), the kick moved with the wrong sign, no give-up, TUNE_FAIL never cleared, TUNE not forced to code 3 in the ring, and a hold count that a return to the accepted level does not clear (so separate one-clock flips add up). Only the chatter cases catch the last one. The fault in tests/faults (the held code copied before the last decision) applies and is caught as well.

The same bench also passed (0 failures) around the routed netlist of the flow run below, read back through the functions of the tt Liberty with Yosys and simulated with zero delays in Verilator, in build/work_logic/gate. That check is not part of the flow or of `make logic_bench`.

The reset test asserts RST_N before any clock with every other input unknown, then for each of the eight levels of EN, CAL and COMP resets with the inputs unknown, releases RST_N and clocks 16 times. It counts every output bit that is unknown or floating, 20 bits in each of 177 samples. A missing reset of the held code, the held sign, DONE, ROUND, FULL, TUNE, the held tuning code or TUNE_FAIL makes it fail, and so does a missing seed of the dither sequence, because the levels with EN high reach 6 clocks of run. Missing resets of the state, the counter, the trial bit or the working register do not reach an output, because the logic clears them while the synchronized EN is low.

## OpenROAD flow

`make flow` (flow/run.sh) takes karvane_cal through the stock OpenROAD flow on sky130hd in build/flow/ and prints `violations` (routing DRC plus antenna violations after detailed routing), `slack_slow_ns` and `slack_fast_ns`. The clock is the loop clock (56.61 ns), every input and output has a delay of 20 % of the period, and a 5 % derate (early 0.95, late 1.05) applies in the flow and in the final timing. The flow repairs at both corners (ss 100 C 1.60 V and ff -40 C 1.95 V). The final slacks come from OpenSTA on the routed netlist and its parasitics, with one Liberty loaded at a time.

| Figure | Value |
|---|---|
| Die, core | 129.0 x 129.0 um, 15,828 um2 of core |
| Cells | 477 logic cells (103 flip-flops) and 216 taps, 35.6 % utilization |
| Routing and antenna violations | 0 |
| Worst slack at the slow corner (setup 40.62 ns, hold 0.643 ns) | 0.643 ns |
| Worst slack at the fast corner (setup 43.91 ns, hold 0.200 ns) | 0.200 ns |

These figures come from flow/run.sh on the working tree after commit 6a7ffd6 with the ring measurement, run in build/work_logic/flow. The ring's state, counter, filter and tuning registers take the count from 75 to 103 flip-flops, and TUNE now leaves synthesis as three flip-flops fed from the held tuning code. The worst setup path runs from COMP through the ring's filter to the counter at the slow corner and through the search's decision to TRIM at the fast corner, and the worst hold path at both corners is still a flop-to-flop shift of the LFSR. The run took about 130 seconds on 2 cores.

Note these points if you change the flow:

- The flow reads the synthesis period from the SDC's text, so flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS. A period given through a Tcl variable leaves synthesis without a target.
- With no violations the route DRC report and the antenna log are empty files, so the script takes the counts from the route metrics (5_2_route.json) and checks them against both reports.
- OpenSTA's `worst_slack` returns 1e30 when no path is timed, so flow/slack.tcl fails on a non-finite slack and on any warning from `check_setup`.
- The kit's Liberty has no file at the analog slow corner (-40 C, 1.71 V). The flow uses ss 100 C 1.60 V and ff -40 C 1.95 V, the slow and fast corners that signoff uses for sky130hd.
