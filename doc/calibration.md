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

## Special cases

| Event | Result |
|---|---|
| RST_N low | State machine idle, held code zero, DONE low. |
| EN falls during a search | State machine idle. The held code keeps its previous value and the partial result is discarded. |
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
