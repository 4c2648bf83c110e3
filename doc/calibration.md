# Calibration logic

The calibration logic (module karvane_cal in logic/karvane_cal.sv) sequences the loop through its modes and trims the input-referred offset with a successive-approximation search on the 5-bit trim DAC and its sign. It is a synchronous state machine clocked on the falling edge of the loop clock, so it reads COMP half a period after the comparator decides. Every output comes straight from a flip-flop, so no decode glitch reaches the analog switches.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | Logic clock, active on the rising edge. It is the inverted loop clock. |
| rst_n | in | Power-on reset, active low and asynchronous. Clears the state machine, the held code and DONE. |
| en | in | Enable pin, synchronized with two flip-flops. |
| cal | in | Calibrate pin, synchronized with two flip-flops. A search starts on its rising edge. |
| comp | in | Comparator output, high when the second integrator has OUTP above OUTN at the decision. |
| reset_int | out | Integrator reset, high to short the integrating capacitors. |
| short_input | out | High to short INP to INN through the input transmission gates. |
| force_bridge | out | FORCE. High to make both bridge legs follow the clock at half duty. |
| trim[4:0] | out | Trim DAC magnitude. |
| sign | out | Trim DAC sign. |
| round | out | Half-LSB unit of the trim DAC, high only during the magnitude steps of a search. |
| done | out | High once a search has finished and the loop is running with the new code. |

The FORCE signal is called force_bridge in the SystemVerilog, because force is a reserved word of the language.

## Modes

When EN rises, the logic holds the integrators in reset and the bridge in FORCE for 8 clocks, so the summing nodes reach their operating common mode before the loop closes. The loop then runs with the held code on the trim DAC. With EN low the logic is disabled and only keeps the integrators in reset. From the EN pin to the start of the run there are about 10 clocks, because of the synchronizer.

| Mode | Clocks | reset_int | short_input | force_bridge | trim, sign | round | done |
|---|---|---|---|---|---|---|---|
| Disabled (EN low) | | 1 | 0 | 0 | held code | 0 | 0 |
| Start-up | 8 | 1 | 0 | 1 | held code | 0 | 0 |
| Run | | 0 | 0 | 0 | held code | 0 | 1 after a search |
| Settle | 40 | 1 | 1 | 1 | working register | 0 | 0 |
| Step reset | 2 per step | 1 | 1 | 1 | working register | 1 in magnitude steps | 0 |
| Integrate | 32 per step | 0 | 1 | 1 | working register | 1 in magnitude steps | 0 |
| Finish | 8 | 1 | 0 | 0 | held code | 0 | 0 |

## Calibration search

A rising edge on CAL while the loop runs starts the search. DONE falls, and SHORT and FORCE are asserted until the last decision. The integrators stay in reset for 40 clocks first, so that the current left in the line inductors by closed-loop operation decays before the sign is read. The search then takes six steps in a working register that is separate from the held code. Each step resets the integrators for 2 clocks, lets them integrate for 32 clocks and reads COMP on the last integrate clock.

| Step | DAC during the step | Decision |
|---|---|---|
| Sign | magnitude 0, round low | sign takes the value of COMP |
| Magnitude bit 4 down to bit 0 | trial bit set, round high | the bit is kept if COMP equals the sign, and cleared otherwise |

The round unit shifts the DAC by half an LSB during the magnitude steps, so the search rounds to the nearest code instead of truncating. The trim DAC shows the working register while the search runs and the held code at every other time. After the last decision the working register is copied into the held code, SHORT and FORCE are released, and the integrators are held in reset for 8 more clocks. The loop then runs with the new code and DONE high. A search takes 252 clocks (14.3 µs at 17.664 MHz) from the synchronized CAL edge, and DONE rises about 254 clocks after the CAL pin.

DONE stays high until the next search starts, EN falls or RST_N is asserted.

## Accuracy of the search

The search decides each bit on the second integrator's output after 32 clocks of integration from a reset, with the bridge in FORCE. Besides the input-referred offset that it should cancel, the decision sees terms that closed-loop operation does not have, and these set the trimmed offset. With C1 at 21 pF (τ1 = 20 kOhm × 21 pF = 420 ns) and τ2 = 16.7 kOhm × 8.6 pF = 143 ns, the weights of the plan's offset budget become:

| Term | Weight against the input | 3 sigma limit on the block | Residual |
|---|---|---|---|
| Rounding | ±½ LSB | | 0.5 mV |
| ota2 offset integrated by integrator 2 | 2τ1(1 + τ2/(Rfb2·C2))/32T = 0.53 | 2 mV | 1.06 mV |
| ota1 offset seen directly at the integrator 1 output | 2τ1/32T = 0.46 | 3 mV | 1.39 mV |
| Comparator offset | 2τ1τ2/(32T)² = 0.037 | 20 mV | 0.73 mV |
| Leg pulse-width mismatch in FORCE | 0.03 mV/ps | 20 ps | 0.6 mV |
| Short in place of the 2 kOhm source | | | 0.2 mV |
| Root sum of squares | | | 2.1 mV |

The capacitors were enlarged by 1.5 and 1.3 times for the integrator swing at fast_hot, and that raised the three OTA and comparator weights by the same factors, so the budget now sits at the 2 mV row instead of 1.5 mV. The ota1 and ota2 offsets dominate, and the loop model's search with the block decks' offsets reproduces the misses (doc/model.md, offset budget).

A 20-seed mismatch run of each OTA in unity feedback at tt, on the schematic, gives an offset sigma of 1.82 mV for ota1 and 2.49 mV for ota2, against the 1 mV and 0.67 mV that the plan's 3-sigma limits allow. In each OTA the input pair, the top sources and the CMC-driven sinks share it (ota1 1.07, 1.07 and 0.93 mV; ota2 0.70, 1.88 and 1.05 mV). Lengthening ota2's top sources and their reference to L 3 um takes ota2 to 1.56 mV with both integrators' margins and the swing rows kept. That change sits on the branch ota-offset and has not been through a whole sign-off run, so the design here keeps the earlier ota2. Larger steps cost the swing or stability. A version of ota1 with four times the pair area and L 2 um top sources reached 1.16 mV but left the fullscale bench 32 mV of headroom at fast_hot on the schematic, L 2.5 um ota2 sinks (1.18 mV) left 188 mV at fast_hot, and a larger ota2 pair lowered int2_pm to 32 degrees at fast_hot with four times the area. Halving both offsets therefore needs the output swing and the second summing node redesigned with them, or the closed-loop refinement of the last bit, which has not been built.

Before the low-threshold reset switches, the 2-clock step reset left 15 to 30 mV on the first integrator at slow_cold, and sample 4 of the sign-off seed kept code 3 against an untrimmed offset of 7 mV (4.32 mV trimmed). The design failure note on switches near mid-supply at slow_cold has the details.

The calibration bench prints the code error in LSB: the kept code plus the signed untrimmed offset in LSB of 1 mV, so a code that cancels the offset exactly reads 0. The untrimmed offset is measured in closed loop and the search works in FORCE, so the code error also holds the FORCE terms above.

| Run | Sample | Untrimmed (mV) | FORCE error (mV) | Code | Code error (LSB) | Trimmed offset (mV) | Line DC (mV) |
|---|---|---|---|---|---|---|---|

| Sign-off seed at slow_cold, schematic, CAL after 420 clocks | 1 | -3.37 | -0.06 | 4 | 0.63 | 0.08 | 0.22 |
| | 2 | 0.58 | 1.40 | -3 | -2.42 | 0.87 | 1.52 |
| | 3 | 6.78 | -0.17 | -7 | -0.22 | 0.55 | 1.33 |
| | 4 | 2.62 | -0.38 | -3 | -0.38 | 0.48 | 0.89 |
| Sign-off seed at slow_cold, first integrator extracted | 3 | -0.86 | -0.66 | -3 | -3.86 | 2.48, miss | 5.13, miss |
| | 4 | 1.91 | -1.04 | 1 | 2.91 | 2.84, miss | 5.18, miss |
| Seed 11 at slow_cold, first integrator extracted | 1 | 1.94 | -0.20 | -1 | 0.94 | 1.27 | 2.38 |
| | 2 | 0.14 | -0.38 | 3 | 3.14 | 1.82 | 3.66 |
| Sign-off seed at tt, sign-off run of e03797b | 1 | 1.90 | 0.15 | -6 | -4.10 | 2.41, miss | 5.20, miss |
|  | 2 | 4.46 | -0.60 | -9 | -4.54 | 1.63 | 3.30 |
|  | 3 | -0.82 | 0.26 | -1 | -1.82 | 1.69 | 2.96 |
|  | 4 | 1.70 | 0.46 | 0 | 1.70 | 1.78 | 3.48 |
| Sign-off seed at slow_cold, sign-off run of e03797b | 1 | 1.88 | -1.49 | -10 | -8.12 | 4.73, miss | 8.99, miss |
|  | 2 | 4.69 | 0.05 | -10 | -5.31 | 2.47, miss | 4.02 |
|  | 3 | -0.86 | -0.66 | -3 | -3.86 | 2.48, miss | 5.13, miss |
|  | 4 | 1.91 | -1.04 | 1 | 2.91 | 2.84, miss | 5.18, miss |
| Sign-off seed at fast_hot, sign-off run of e03797b | 1 | 1.71 | 0.08 | -6 | -4.29 | 3.25, miss | 5.96, miss |
|  | 2 | 3.62 | 0.58 | -7 | -3.38 | 0.77 | 3.05 |
|  | 3 | -2.21 | -1.10 | -1 | -3.21 | 2.99, miss | 5.41, miss |
|  | 4 | 2.48 | -1.52 | 0 | 2.48 | 1.79 | 2.83 |

The first four rows come from `signoff sim signoff/karvane.toml calibration --corner slow_cold`, run after the switch change and before the first integrator was drawn. The last twelve rows are the sign-off run itself. The extracted rows come from the same command after the drawn cells were put into the configuration, and with `--seed 11`, with the bench starting CAL after 330 clocks. The extracted layout draws other mismatch than the schematic, because its input pairs and trim units are separate devices, so its samples are not the schematic's samples. Samples 1 and 2 of the sign-off seed and samples 3 and 4 of seed 11 at slow_cold, and both seeds at tt and seed 12, were started and passed the bench's time limit on an oversubscribed machine or were stopped for lack of CPU time, and signoff/pending lists them.

The worst trimmed offset, 2.84 mV, misses both the 2 mV row and the 1 mV aimed at. In the failing samples the code error is about 3 to 4 LSB while the FORCE error is under 1.1 mV, so the search was misled by the OTA terms of the table above, which the enlarged C1 made 1.5 times heavier.

## Special cases

| Event | Result |
|---|---|
| RST_N low | State machine idle, held code zero, DONE low. |
| EN falls during a search | State machine idle. The held code keeps its previous value and the partial result is discarded. Because EN passes a two-flop synchronizer, an EN that falls within the last two clocks before the final decision still lets the search finish, and the new code is held. |
| CAL rises while EN is low | Ignored and not remembered. |
| CAL rises during start-up or during a search | Ignored. Only an edge seen in the run mode starts a search. |
| CAL high when EN rises | No search until CAL falls and rises again. |

The logic needs the clock to run for EN to take effect. RST_N acts without a clock.

## Datasheet conditions

The datasheet must state these conditions of use:

- EN may rise only once both supplies are within their ranges.
- The DAC input must be at zero while a calibration runs, because the input short passes about 9% of the input signal and a -6 dBFS tone would exceed the trim range.

## Cosimulation

In the whole-circuit benches the logic runs under the d_cosim code model of ngspice, compiled by Verilator. Build it with `make cosim`, which produces build/cosim/karvane_cal_cosim.so from logic/karvane_cal.sv and the wrapper logic/karvane_cal_cosim.sv. The wrapper carries the pins in one input vector (pins_in) and one output vector (pins_out) because vlnggen reorders scalar ports, and it inverts the loop clock for the logic.

| pins_in bit | Signal | pins_out bit | Signal |
|---|---|---|---|
| 0 | loop clock | 0 | reset_int |
| 1 | rst_n | 1 | short_input |
| 2 | en | 2 | force_bridge |
| 3 | cal | 7 to 3 | trim[4:0] |
| 4 | comp | 8 | sign |
| | | 9 | round |
| | | 10 | done |

Note that d_cosim connects the first node of each bracketed list to the highest bit of the vector. List the nodes from the top bit down, as in this example:

```
Aadc [clk_loop rst_n en cal comp] [d_clk d_rst_n d_en d_cal d_comp] pin_in
.model pin_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
Acal [d_comp d_cal d_en d_rst_n d_clk]
+ [d_done d_round d_sign d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_force d_short d_reset]
+ karvane_cal_logic
.model karvane_cal_logic d_cosim simulation="build/cosim/karvane_cal_cosim.so" delay=300p
Adac [d_reset d_short d_force d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sign d_round d_done]
+ [l_reset l_short l_force l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_sign l_round l_done] pin_out
.model pin_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p
```

Each dac_bridge output enters the transistors through a sky130_fd_sc_hd__buf_2 from the PDK. The path in simulation= is taken from the directory that ngspice runs in. The d_cosim delay of 300 ps stands in for the clock-to-output delay of the flip-flops, and the bridges have 100 ps delays and edges because the XSPICE defaults are 1 ns.
