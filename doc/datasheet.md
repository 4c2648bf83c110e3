# Karvane line driver

Karvane is the upstream line driver of an ADSL customer-premises modem in SKY130. It takes the differential output of a transmit DAC and drives a 100 ohm line through an external LC low-pass filter with a voltage gain of 2 over 25 to 138 kHz. The driver is a continuous-time, second-order, one-bit delta-sigma loop clocked at 17.664 MHz whose quantizer is a full H-bridge on the 3.3 V supply. The bridge outputs feed both integrators through resistors, so supply ripple, dead time and on-resistance imbalance of the bridge are shaped like quantization noise. A calibration logic trims the input-referred offset with a 5-bit current DAC and sign.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | Differential input, 1 V peak full scale, common mode 0.9 V, from a DAC with 1 kOhm source resistance per side |
| OUTP, OUTN | out | Bridge outputs to the LC filter, 0 to VDDH |
| CLK | in | Loop clock, 17.664 MHz, 1.8 V levels |
| IBIAS | in | Bias current, 10 uA into the pin |
| EN | in | Enable, active high |
| CAL | in | Calibration start, on its rising edge |
| RST_N | in | Power-on reset of the calibration logic, active low |
| DONE | out | High once a calibration has finished and the loop runs with the new code |
| TUNE_FAIL | out | High when the last RC measurement failed and the previous tuning code was kept |
| VDD | supply | 1.8 V analog and logic supply |
| VDDH | supply | 3.3 V bridge supply |
| VSS | supply | Ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.8 | 1.89 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| Clock frequency | | 17.664 | | MHz |
| Input, differential peak (0 dBFS) | | | 1.0 | V |
| Line filter, per leg | | 20 uH with 2.2 ohm | | |
| Line filter capacitor across the line | | 2.2 | | nF |
| Line | | 100 | | ohm |

The filter passes 100 kHz with 0.37 dB of loss and attenuates the clock by 48 dB.

## Modes

| Mode | How it is entered | Line |
|---|---|---|
| Disabled | EN low | Both legs held low, 0 V differential, bias off |
| Start-up | EN rises | Integrators held in reset. EN enables the legs at once, but FORCE begins only 2 to 3 clocks after EN rises, because of the logic's synchronizer. Until then both legs follow the comparator, which reads the reset integrators and can hold one decision, so the line can carry a short pulse when the driver is enabled. Then both legs switch together at half duty (FORCE) for 8 clocks |
| Run | After start-up | Closed loop with the held trim code and the comparator dither |
| Calibration | CAL rises in run | Input shorted, FORCE, a 252-clock offset search and an RC measurement of about 330 clocks, then run with the new codes and DONE high |

EN may rise only when both supplies are within their ranges. While VDD is absent, a hold in the VDDH domain keeps both legs low in either supply order, so the line carries no DC and no leg conducts through. A falling EN stops a calibration and keeps the previous codes. RST_N clears the offset code to zero and sets the tuning code to 3.

## Dither

In run, the calibration logic adds a pseudo-random dither to the comparator input. It breaks the idle patterns of a DC or slowly moving input, in which a one-bit loop suppresses supply ripple less than its noise transfer predicts, and the loop shapes it like the quantization error. Two capacitor pairs from logic outputs into the second integrator's summing nodes place it there. Each logic level is held for a whole clock, and a charge step of Cd times VDD moves the second integrator's output by Cd VDD / C2.

| Property | Value |
|---|---|
| Capacitors per side | Cd = 41 fF and 2 Cd, each through 40 kOhm, into an integrating capacitor of 8.6 pF |
| Unit at the comparator | 8.7 mV differential at VDD 1.8 V, in proportion to VDD |
| Levels | 2 s[n] - s[n-1] units, so -3, -1, +1 and +3 units (peak 26 mV) |
| Sequence | s[n] from a 23-bit maximal-length LFSR (x^23 + x^18 + 1), loaded with a fixed seed by RST_N and advanced on every clock |
| On | Run |
| Off, all four drive nodes low | EN low, RST_N low, start-up and every step of a calibration |

The dither has no DC path to the line and adds no offset. Because the 2 Cd pair follows s[n] and the Cd pair the complement of s[n-1], the dither's spectrum falls towards DC, which keeps about 9.5 dB of its power out of the band.

## Calibration

Calibrate once after start-up, with both supplies and the temperature at their operating values, and again when either moves:

1. Hold the DAC input at zero (mid-code). The input short passes about 9 % of the input to the summing nodes, so any signal during the search is trimmed as offset.
2. Raise CAL for at least three clocks while the loop runs. A rising edge while EN is low, or during start-up or a search, is ignored.
3. Wait for DONE, about 580 clocks (33 us) after CAL at tt and at most 830 clocks (47 us) when the RC measurement gives up. The line then carries the trimmed and tuned loop. Read TUNE_FAIL once DONE is high.

The search shorts the input, switches both bridge legs together at half duty, and finds the sign and five magnitude bits from the MSB, each by resetting the integrators for 2 clocks, integrating for 32 clocks and reading the comparator. The sign step and bits 3 to 0 integrate on 3 of the 15 units of the first integrating capacitor, which cuts the weight of the amplifier offsets in the search about fivefold. The MSB step keeps the whole capacitor, so that its trial of 16 LSB leaves the second integrator within its swing. The calibration logic guide (calibration.md) has the sequence, the logic's ports and the accuracy of the search.

## RC tuning

The resonator's zeros and both loop coefficients move with 1/RC, which spreads by about ±22 % over the corners. Both integrating capacitors are therefore banks of (12 + 4·TUNE2 + 2·TUNE1 + TUNE0) equal units per side with the same ratio, so one 3-bit code scales both time constants together. The resistors are not tuned.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| C1 and C2 against code 3 | 0.800 | 0.867 | 0.933 | 1.000 | 1.067 | 1.133 | 1.200 | 1.267 |

After the offset search, still inside CAL, the logic resets the integrators at code 3, kicks the first integrator with 16 LSB of the trim DAC for 12 clocks and lets the two integrators and the resonator ring with the bridge in FORCE and the input shorted. It counts one period of the comparator's output and picks the code that brings the period nearest to its typical 209 clocks. A count outside 130 to 300 clocks, or no count within 560 clocks, keeps the previous code and raises TUNE_FAIL. The ring period at code 3 and the code each corner picks are given under Results.

Both codes hold for one temperature and one supply. Run CAL after start-up and again after a large change of temperature or supply, with the DAC input at zero throughout. Until the first CAL after RST_N the loop runs at code 3.

## Switching path

The excess delay of the loop runs from the clock edge at the comparator to the bridge output's mid-swing. The table gives the delay to each stage's output on leg P, for a rising and a falling line edge, from the model bench's path deck in the clean-clone CI run of commit 3b785c2 (schematics, each stage's output taken at half its own supply).

| Stage output, rise / fall (ns) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Comparator latch (COMP) | 0.4 / 0.7 | 0.7 / 0.9 | 0.4 / 0.5 |
| Multiplexer with its decision delay (leg A) | 7.4 / 7.6 | 9.4 / 12.3 | 6.1 / 5.4 |
| Level shifter (NG and PG) | 8.0 / 8.0 | 10.2 / 12.8 | 6.7 / 5.8 |
| Driver, NMOS gate | 8.6 / 9.5 | 10.8 / 14.3 | 7.2 / 7.2 |
| Driver, PMOS gate | 9.5 / 8.8 | 11.6 / 13.6 | 8.1 / 6.6 |
| Bridge output (OUTP) | 9.2 / 9.3 | 11.4 / 14.1 | 7.8 / 7.0 |
| Dead time of the leg | 0.5 / 0.3 | 0.7 / 0.4 | 0.4 / 0.1 |

The multiplexer's decision delay, a current-limited inverter into a capacitor, sets most of the delay and all of its spread: 6.7 to 7.0 ns at tt, 8.7 to 11.4 ns at slow_cold and 4.9 to 5.7 ns at fast_hot. On the edge that the line current commutates, the output crosses mid-swing during the dead time, before the gate that turns the leg on.

## Results

Every figure below names its run and its source: the transistors with the first integrator (ota1, cmfb1 and integrator1_network) extracted from its layout with capacitance only and every other block as a schematic with junction areas and estimated wire loads, or the loop model with its parameters from block decks on the same netlists. All of them come from the clean-clone CI run of commit 3b785c2 (`bash .ci/run`), with the comparator dither on and the loop benches at a 1 ns largest time step. The sqndr and ripple benches calibrate first and judge the tuned loop, and the other loop benches record before CAL, at tuning code 3.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| SNDR, -6 dBFS 30 kHz, 25 to 138 kHz, tuned | at least 64 dB | 67.1 | 66.2 | 66.9 | model, noise estimated from .noise, dither on |
| SNDR, same, at code 3 | printed | 67.1 | 64.2 | 65.8 | model |
| MTPR, upstream multitone, 12 dB crest factor, tuned (stretch) | at least 55 dB | 64.3 | 62.9 | 65.2 | model, dither on |
| In-band SQNDR at the line, -6 dBFS 34.5 kHz, one 2048-clock window after CAL | at least 64 dB | 69.6 | 68.2 | 62.1, unmet | transistors |
| Tuning code after CAL, and the ring count in clocks | printed | 3, 209 | 0, 257 | 7, 163 | transistors, sqndr bench |
| Ring count in clocks, model | printed | 209 | 256 | 166 | model |
| Line gain error against 2, -6 dBFS 100 kHz | within 1 dB | -0.28 | -0.25 | -0.34 | transistors |
| Ripple rejection, 50 mV 138 kHz on VDDH, half-scale DC input, one 4096-clock window after CAL | at least 40 dB | 48.6 | 45.9 | 41.6 | transistors |
| Offset after calibration, worst of four samples | at most 2 mV | 0.72 | 1.27 | 0.65 | transistors |
| Offset before calibration, worst of four samples | printed | 7.90 | 7.89 | 7.80 | transistors |
| Line DC after calibration, worst of four samples | at most 5 mV | 1.78 | 2.47 | 1.28 | transistors |
| Efficiency, -6 dBFS 100 kHz | at least 30 % | 61.6 | 64.2 | 58.5 | transistors |
| 1.8 V domain power, -6 dBFS 100 kHz | at most 4 mW at tt | 1.21 | | | transistors |
| Integrator headroom to either rail, 0 dBFS 100 kHz | at least 250 mV | 572 | 578 | 479 (397 with VDD at 1.71 V) | transistors |
| Peak VDDH current before EN, VDDH first and VDD first | at most 1 mA | 0.17, 0.16 | 0.25, 0.23 | 0.14, 0.12 | transistors |
| First integrator phase margin, differential and common mode, worst of the eight tuning codes | at least 45 degrees | 54.4, 63.5 | 59.1, 66.8 | 51.4, 61.3 | extracted layout |
| First integrator phase margin in the search (FULL low), differential and common mode | at least 45 degrees | 67.3, 65.7 | 68.2, 68.3 | 66.3, 63.5 | extracted layout |
| Second integrator phase margin, differential and common mode, worst of the eight tuning codes | at least 45 degrees | 72.0, 73.0 | 76.4, 75.2 | 67.5, 70.2 | schematic |
| Second integrator swing, model against transistors, code 3 | at most 10 % | 2.8 | 5.7 | 4.5 | model and transistors, dither on |
| Calibration logic: bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic bench and Icarus reset test |
| Calibration logic flow: violations, slack slow and fast with 5 % derate | 0, at least 0 ns | 0, 0.643 ns, 0.200 ns | | | OpenROAD flow on sky130hd |

The corners are tt (27 C, VDD 1.8 V, VDDH 3.3 V, typical passives), slow_cold (ss, -40 C, 1.71 V, 3.0 V, high passives) and fast_hot (ff, 85 C, 1.89 V, 3.6 V, low passives).

The run ended SIGNOFF FAIL on one row: the sqndr window at fast_hot, 62.1 dB. Over four starting phases after CAL the fast_hot windows read 62.1 to 66.4 dB (median 65.1) and the slow_cold windows 64.6 to 68.2 dB (median 66.0, up from 63.8 dB before the tuning), and the model's own windows at fast_hot spread over 64.0 to 70.0 dB (the record-window note). In the calibration bench one mismatch sample at fast_hot set TUNE_FAIL and kept code 3, and the other eleven picked the model's code. Both stay in the project's pending list.

## Supply currents

| Condition, tt | VDD current | VDDH current | Source |
|---|---|---|---|
| Run, -6 dBFS 100 kHz tone | 0.67 mA (1.21 mW) | 1.96 mA (6.48 mW) | transistors, tone bench, CI run of commit ff2d4c7 |
| EN low, clock running, both supplies up | 17.1 uA | 0.24 uA | transistors, power_sequence_vddh bench, CI run of commit 5953722 (16.1 and 0.05 uA at slow_cold, 27.0 and 0.52 uA at fast_hot) |

## Plots

![Line spectrum at tt](line_spectrum.png)

The line spectrum comes from the sqndr bench at tt in the CI run of commit ff2d4c7 (transistors, first integrator extracted, dither on, SQNDR 66.3 dB).

![Efficiency and supply power against amplitude](efficiency_amplitude.png)

Efficiency and supply power come from the tone bench at six amplitudes at tt (transistors, first integrator extracted, scripts/datasheet_runs.py), run before commit 9a538e2 with the 7 ns largest step that the loop benches used then, and on the circuits before the capacitor bank and the trim units were drawn. The CI tone run of commit 5953722 at -6 dBFS gives 61.6 % against the plot's 60.0 %. The 1.8 V domain draws 1.20 mW at every amplitude. The efficiency is 31.9 % at -12 dBFS and 79.1 % at 0 dBFS.

![SNDR against amplitude and excess delay](model_stability.png)

SNDR against input amplitude and against the loop's excess delay comes from the loop model with the block figures of each corner (scripts/model_study.py, one record of 16,384 clocks per point, each a single draw that can move by about 1 dB). The loop overloads above +2 dBFS at tt, above +1 dBFS at slow_cold and above +4 dBFS at fast_hot, where VDDH is highest, so full scale has 1 dB of room at the slow corner. Against excess delay the loop stays stable up to 0.7 of a clock, the longest tried, and the SNDR falls by about 1 dB for each 0.1 of a clock beyond 0.3. The measured delays are 0.13 of a clock at fast_hot to 0.25 at slow_cold.

![First integrator layout](integrator1_layout.png)

The first integrator (ota1, cmfb1 and integrator1_network, left to right) is the drawn part of the IP. Its layout guide (layout.md) has the floorplan, the matching structures and the areas.
