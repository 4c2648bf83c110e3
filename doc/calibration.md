# Calibration logic

The calibration logic (module karvane_cal in logic/karvane_cal.sv) sequences the loop through its modes and trims the input-referred offset with a successive-approximation search on the 5-bit trim DAC and its sign. It is a synchronous state machine clocked on the falling edge of the loop clock, so it reads COMP half a period after the comparator decides. Every output comes straight from a flip-flop, so no decode glitch reaches the analog switches.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | Logic clock, active on the rising edge. It is the inverted loop clock. |
| rst_n | in | Power-on reset, active low and asynchronous. Clears the state machine, the held code, DONE and TUNE_FAIL, sets the tuning code to 3, and seeds the dither sequence. |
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
| full | out | FULL. High to connect the 12-unit part of the first integrator's C1 bank, low only while a search step integrates on the small part. |
| tune[2:0] | out | RC tuning code of both capacitor banks. Code 3 from the first settle clock of a search to the end of the ring, and the held tuning code at every other time. RST_N sets the held code to 3. |
| dither_p1 | out | DP1, the 2·Cd dither capacitor of the positive side. s[n] in run. |
| dither_p0 | out | DP0, the Cd dither capacitor of the positive side. The complement of s[n-1] in run. |
| dither_n1 | out | DN1, the 2·Cd dither capacitor of the negative side. The complement of s[n] in run. |
| dither_n0 | out | DN0, the Cd dither capacitor of the negative side. s[n-1] in run. |
| tune_fail | out | TUNE_FAIL. High after a ring measurement that failed, low after one that passed. Cleared by RST_N and kept through a falling EN. |

The FORCE signal is called force_bridge in the SystemVerilog, because force is a reserved word of the language.

The dither bit s[n] is bit 0 of a 23-bit LFSR of x^23 + x^18 + 1 (seed 0x4F1BD3), which advances on every clock in every mode. In run the differential dither is 2·s[n] − s[n−1] units of Cd, at the levels −3, −1, +1 and +3. In every other mode all four dither outputs are low.

## Modes

With EN low the logic is disabled and only keeps the integrators in reset. The bridge multiplexer takes EN straight from the pin, while the logic sees it through its two-flop synchronizer and raises FORCE on the third falling clock edge after EN rises, 2 to 3 clocks after the pin. Until then the integrators are held in reset and both legs follow the comparator, which reads the reset integrators and can hold one decision, so the line can carry a short pulse when the driver is enabled. From that edge the logic holds the integrators in reset and the bridge in FORCE for 8 clocks, so the summing nodes reach their operating common mode before the loop closes. The loop then runs with the held code on the trim DAC. From the EN pin to the start of the run there are about 10 clocks, because of the synchronizer.

| Mode | Clocks | reset_int | short_input | force_bridge | trim, sign | round | done | full | tune | dither |
|---|---|---|---|---|---|---|---|---|---|---|
| Disabled (EN low) | | 1 | 0 | 0 | held code | 0 | 0 | 1 | held | low |
| Start-up | 8 | 1 | 0 | 1 | held code | 0 | 0 | 1 | held | low |
| Run | | 0 | 0 | 0 | held code | 0 | 1 after a search | 1 | held | sequence |
| Settle | 40 | 1 | 1 | 1 | working register | 0 | 0 | 1 | 3 | low |
| Step reset | 2 per step | 1 | 1 | 1 | working register | 1 in magnitude steps | 0 | 1 | 3 | low |
| Integrate | 32 per step | 0 | 1 | 1 | working register | 1 in magnitude steps | 0 | 0, but 1 in the bit 4 step | 3 | low |
| Ring reset | 2 | 1 | 1 | 1 | held code | 0 | 0 | 1 | 3 | low |
| Kick | 12 | 0 | 1 | 1 | held code moved 16 LSB toward zero | 0 | 0 | 1 | 3 | low |
| Ring | up to 560 | 0 | 1 | 1 | held code | 0 | 0 | 1 | 3 | low |
| Finish | 8 | 1 | 0 | 0 | held code | 0 | 0 | 1 | held | low |

## Calibration search

A rising edge on CAL while the loop runs starts the search. DONE falls, and SHORT and FORCE are asserted until the last decision. The integrators stay in reset for 40 clocks first, so that the current left in the line inductors by closed-loop operation decays before the sign is read. The search then takes six steps in a working register that is separate from the held code. Each step resets the integrators for 2 clocks, lets them integrate for 32 clocks and reads COMP on the last integrate clock.

| Step | DAC during the step | C1 while integrating | Decision |
|---|---|---|---|
| Sign | magnitude 0, round low | small part | sign takes the value of COMP |
| Magnitude bit 4 | trial bit set, round high | whole bank | the bit is kept if COMP equals the sign, and cleared otherwise |
| Magnitude bit 3 down to bit 0 | trial bit set, round high | small part | as for bit 4 |

The first integrator's C1 is a bank of (12·FULL + 4·TUNE2 + 2·TUNE1 + TUNE0) units of 1.4 pF per side. In operation FULL is high and the code is 3, which gives the 21 pF of 15 units. While the sign step and bits 3 to 0 integrate, FULL is low and only the 3 units of code 3 remain, so in those steps τ1 falls to a fifth, and with it the weights of both OTAs and the comparator in the accuracy table below. The bit 4 step integrates on the whole bank, because its 16 LSB trial would drive the second integrator out of its swing on the small part, and a trial that large needs no extra gain to be decided. FULL changes only on the clock that releases or starts a step reset, and every reset shorts the whole bank, so each step starts from a cleared bank and the 12-unit part is reconnected with no charge on it.

The round unit shifts the DAC by half an LSB during the magnitude steps, so the search rounds to the nearest code instead of truncating. The trim DAC shows the working register while the search runs and the held code at every other time. After the last decision the working register is copied into the held code, and the ring measurement below runs with SHORT and FORCE still asserted. SHORT and FORCE are then released, and the integrators are held in reset for 8 more clocks. The loop then runs with the new codes and DONE high. The offset search takes 244 clocks from the synchronized CAL edge, and the whole calibration takes 268 clocks plus the ring's t3 (see below), from 478 to about 590 clocks (27 to 33 µs) at a count of 209.

## Ring measurement

The ring measurement tunes the RC of both integrators. With the bridge in FORCE and the input shorted, no differential current flows in Rin, Rfb1 or Rfb2, so the two integrators and the resonator form an undamped loop that rings at about 209 clocks per period at code 3 at tt. The measurement runs with the dither off, FULL high and TUNE at code 3, and it follows the offset search because an untrimmed offset would push the ring's centre on the second integrator outside its swing.

| State | Clocks | reset_int | trim, sign |
|---|---|---|---|
| Ring reset | RING_RESET_CLOCKS (2) | 1 | held code |
| Kick | RING_KICK_CLOCKS (12) | 0 | held code moved RING_KICK_LSB (16) toward and past zero |
| Ring | until the third accepted change, at most RING_GIVE_UP_CLOCKS (560) | 0 | held code |

The kick starts the ring. With SIGN low it subtracts 16 LSB from the signed trim value, and with SIGN high it adds 16, so the DAC stays within ±31. A held magnitude m of 16 or more gives m - 16 with the same sign, a smaller one gives 16 - m with the other sign, and 16 gives magnitude 0 with the sign kept. ROUND is low.

The logic samples COMP on every logic clock of the ring. The first ring clock is the one on which the DAC returns to the held code, and sample 0 is COMP as read on the clock after it, the first decision made without the kick. Sample 0 sets the reference level. A change to the other level is accepted only once COMP has held it for RING_HOLD_CLOCKS (2) consecutive samples. The change's time is the index of the first of those samples, and the accepted level then flips. A one-clock flip is ignored, because near a slow crossing of the ring the comparator can chatter for a single decision, and counting it would end the measurement a fraction of a period early. The count runs from the first accepted change (t1, in either direction) to the next accepted change in the same direction (t3, the second change after t1). It is therefore one period whatever constant sits under the ring. The ring ends on the clock that accepts t3, so its outputs last t3 + 2 clocks.

The measurement fails if t3 has not been accepted by sample 559, or if the count is below RING_MIN_CLOCKS (130) or above RING_MAX_CLOCKS (300). Otherwise the code is the number of thresholds T_k above the count, with T_k = round(30·P/(23 + 2k)) for k = 1 to 7, rounded half up, and P = RING_TYPICAL_CLOCKS. The ring's period scales with (12 + code)/15, and T_k is the count at which code k - 1 and code k bring the RC equally close to typical. The RTL derives the thresholds from P.

| Count (P = 209) | Code |
|---|---|
| 251 to 300 | 0 |
| 232 to 250 | 1 |
| 216 to 231 | 2 |
| 202 to 215 | 3 |
| 190 to 201 | 4 |
| 179 to 189 | 5 |
| 169 to 178 | 6 |
| 130 to 168 | 7 |

A passed measurement loads its code into the held tuning code and clears TUNE_FAIL. A failed one keeps the previous tuning code and sets TUNE_FAIL. The offset code is held at the last decision of the search, so a calibration that fails in the ring still lands its offset code. A falling EN in any ring state keeps the previous tuning code and TUNE_FAIL. An EN that falls on the second-to-last ring clock still lands the new tuning code, because of the synchronizer. RST_N sets the tuning code to 3 and clears TUNE_FAIL.

The parameters are written one per line as `parameter int NAME = value,` in logic/karvane_cal.sv, where the loop model reads them.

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

The capacitors were enlarged by 1.5 and 1.3 times for the integrator swing at fast_hot, and that raised the three OTA and comparator weights by the same factors, so the budget now sits at the 2 mV row instead of 1.5 mV. The ota1 and ota2 offsets dominate, and the loop model's search with the block decks' offsets reproduces the misses (loop model guide, offset budget).

A 20-seed mismatch run of each OTA in unity feedback at tt, on the schematic, gives an offset sigma of 1.82 mV for ota1 and 2.49 mV for ota2, against the 1 mV and 0.67 mV that the plan's 3-sigma limits allow. In each OTA the input pair, the top sources and the CMC-driven sinks share it (ota1 1.07, 1.07 and 0.93 mV; ota2 0.70, 1.88 and 1.05 mV). Lengthening ota2's top sources and their reference to L 3 um takes ota2 to 1.56 mV with both integrators' margins and the swing rows kept. That change sits on the branch ota-offset and has not been through a whole sign-off run, so the design here keeps the earlier ota2. Larger steps cost the swing or stability. A version of ota1 with four times the pair area and L 2 um top sources reached 1.16 mV but left the fullscale bench 32 mV of headroom at fast_hot on the schematic, L 2.5 um ota2 sinks (1.18 mV) left 188 mV at fast_hot, and a larger ota2 pair lowered int2_pm to 32 degrees at fast_hot with four times the area. Halving both offsets therefore needs the output swing and the second summing node redesigned with them, or the closed-loop refinement of the last bit, which has not been built.

Before the low-threshold reset switches, the 2-clock step reset left 15 to 30 mV on the first integrator at slow_cold, and sample 4 of the sign-off seed kept code 3 against an untrimmed offset of 7 mV (4.32 mV trimmed). The design failure note on switches near mid-supply at slow_cold has the details.

### Calibration bench

The calibration bench (benches/calibration.sp, bench calibration of the sign-off configuration) runs the whole loop with the DAC at zero for at most 1240 clocks, and stops 290 clocks after DONE rises, 8 clocks after the trimmed window ends. The loop closes 12.5 clocks after EN, CAL rises at clock 283, and the logic raises SHORT at clock 285.5. DONE follows the ring, at clocks 858.5 to 867.5 at tt, 914.5 to 941.5 at slow_cold and 636.5 to 793.5 at fast_hot in the clean-clone CI run of commit 89214d6. Every window is placed from the SHORT and DONE edges that the record shows.

| Figure | Window or moment |
|---|---|
| offset_untrimmed_mv, offset_untrimmed_signed_mv | Bridge mean over 2, triangular window of 2×128 clocks ending one clock before SHORT |
| force_error_mv | Bridge mean over 2, from the end of the settle (40 clocks after SHORT) to the last decision |
| ota1_reset_offset_mv, ota2_reset_offset_mv | Mean differential output of each integrator in clocks 16 to 40 of the settle reset, signed |
| int2_at_sign_mv to int2_at_bit0_mv | Second integrator's differential output 3 ns before the clock edge of each decision |
| offset_mv, offset_signed_mv, line_dc_mv | Bridge mean over 2 and line voltage, triangular window of 2×128 clocks from 26 clocks after DONE |
| trim_code, code_error_lsb | Held code with its sign, and the code plus the untrimmed offset in LSB of 1 mV |

In the settle reset each OTA works as a follower, so its output reads its own offset for the sample, with the sign of the block decks' offsets (the input that would give the output its imbalance). The window before SHORT starts 16 clocks after the loop closes. In the loop model, started from reset with DC inputs within ±6 mV, a window from the first clock and one from 64 clocks later read the same mean error over 60 draws (0.05 and -0.04 mV), with 0.3 mV rms each. The window after DONE waits 26 clocks, because the 8 clocks of the finish reset leave the bridge at one state and the line filter rings out from there. Worked out on the line filter alone, eight such clocks put about 28 mA into the line, and the rest of that ring moves the line DC of a later window by 0.06 mV after 26 clocks and by 0.04 mV after 32 clocks. Before the RC tuning the bench ran 820 clocks, cut from 910, with CAL at clock 330, the untrimmed window ending 14 clocks before SHORT and the trimmed window 32 clocks after DONE.

Both lengths were run at tt on the same netlists and samples, with the first integrator extracted (with its trim reference in 10 µm fingers, the drawn LSB of 36.2 nA) and a 1 ns largest step. Each is read with its own windows. The 910-clock run repeats the worst figures of the sign-off run of 9a538e2 (2.49 mV trimmed, 5.10 mV untrimmed, 4.88 mV line DC). The runs were `signoff sim signoff/karvane.toml calibration --corner tt -j 4 --out build/work_offset/cal_tt` and the 910-clock deck of commit 13861db, with the integrator outputs saved, as a scratch bench in build/work_offset/cal910_tt.

| Sample | Code, 820 / 910 clocks | Untrimmed (mV), 820 / 910 | Trimmed (mV), 820 / 910 | Line DC (mV), 820 / 910 | Transient CPU s, 820 / 910 |
|---|---|---|---|---|---|
| 1 | -6 / -6 | 2.01 / 1.97 | 2.96 / 2.49 | 5.35 / 4.88 | 333 / 352 |
| 2 | -9 / -9 | 4.87 / 5.10 | 2.13 / 2.07 | 4.08 / 4.25 | 347 / 370 |
| 3 | -1 / -1 | -0.86 / -0.97 | 1.83 / 1.40 | 2.74 / 3.20 | 359 / 370 |
| 4 | 0 / 0 | 2.04 / 2.50 | 2.14 / 2.36 | 4.03 / 3.97 | 337 / 378 |

The codes are the same and the second integrator's outputs at the six decisions agree within 0.4 mV, because every step starts from a reset. The closed-loop figures differ by up to 0.47 mV, which is the spread of a single 2×128-clock window of a one-bit loop. Within the 910-clock run, moving the trimmed window's start from 4 to 48 clocks after DONE moves the trimmed offset over 2.29 to 2.88 mV in sample 1 and 1.40 to 1.92 mV in sample 3, with no trend that would show settling. For sample 1 the 820-clock run gives 2.55 to 3.03 mV over starts from 4 to 26 clocks after DONE, which overlaps the 910-clock run's range. The CPU times come from each run's log (Transient analysis time). The 820-clock runs had more simulations beside them than the 910-clock runs (about six against four), so the 6 % saving that they show understates the 10 % of the clocks.

The printed code error takes the LSB as 1 mV, the plan's LSB. The drawn LSB of these runs and of the sign-off runs of e03797b and 9a538e2 was 36.2 nA at tt, 28.8 nA at slow_cold and 43.6 nA at fast_hot, which is 0.75, 0.65 and 0.80 mV as the bench reads the input (half the bridge mean, so a trim current reads times Rfb1/2). The printed code error therefore counted the untrimmed offset in too few LSB, and read 0.34 LSB low for each mV of positive untrimmed offset at tt (0.54 at slow_cold and 0.25 at fast_hot). The code errors below are in LSB of the drawn DAC. With the trim reference drawn from 1 µm units the LSB is 52.2 nA, 1.07 mV at tt.

### Samples against the loop model

`python3 scripts/calibration_study.py build/work_offset/cal_tt build/work_offset/model_tt --blocks build/work_offset/blocks_tt_old/blocks.json` compares each sample of a calibration run with the loop model's search on that sample's own offsets. The runs were `signoff sim signoff/karvane.toml calibration --corner tt -j 4 --out build/work_offset/cal_tt` (the 820-clock bench, four samples of the sign-off seed) and `signoff sim signoff/karvane.toml model --corner tt -j 1 --out build/work_offset/model_tt` for the loop at tt, both with the first integrator extracted as above. The round unit's current came from the block decks rerun on the model run's own netlists (`python3 -m karvane.blocks`), because that model run predates the round unit's figure.

The model takes each sample's follower outputs as its amplifier offsets (with the model's sign, the summing-node voltage), its FORCE error as the leg mismatch, and its untrimmed offset as the sum of every term that acts as a current into the first summing node. The comparator's threshold is taken from the middle of the range that the sample's six decisions allow. The model integrates 31.5 clocks per step, from the release on a falling clock edge to the decision on a rising one, and uses the drawn LSB and a round unit of 0.64 LSB.

| Sample | Untrimmed (mV) | FORCE error (mV) | ota1, ota2 in reset (mV) | Code | Model code | Code error (LSB) | Model code error (LSB) | Trimmed (mV) | Model trimmed (mV) | Line DC (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.01 | -0.30 | 1.28, 3.11 | -6 | -6 | -3.31 | -3.31 | -2.96 | -2.47 | 5.35 |
| 2 | 4.87 | 0.07 | 1.68, 2.44 | -9 | -9 | -2.46 | -2.46 | -2.13 | -1.84 | 4.08 |
| 3 | -0.86 | -0.04 | -0.18, 3.37 | -1 | -1 | -2.15 | -2.15 | -1.83 | -1.60 | 2.74 |
| 4 | 2.04 | 0.17 | 0.93, -5.35 | 0 | 1 | 2.73 | 3.73 | 2.14 | 2.78 | 4.03 |

The model's trimmed offset is the closed-loop offset at its code, without the window's spread. Its search residual, term by term, is:

| Sample | ota1 (mV) | ota2 (mV) | Comparator (mV) | FORCE (mV) | Sum (LSB) | v2 at the decisions, measured less model (mV) | Comparator threshold within (mV) |
|---|---|---|---|---|---|---|---|
| 1 | -0.60 | -1.76 | 0.33 | -0.33 | -3.17 | 12.6 | 5.1 to 20.2 |
| 2 | -0.80 | -1.38 | 0.04 | 0.08 | -2.75 | -2.6 | -7.5 to 10.8 |
| 3 | 0.08 | -1.90 | 0.03 | -0.05 | -2.46 | -3.2 | -8.4 to 10.7 |
| 4 | -0.44 | 3.02 | -0.17 | 0.19 | 3.48 | -1.0 | -10.6 to -2.6 |

The model finds three of the four codes and misses the fourth by one. The mean code error at tt is -1.30 LSB measured and -1.05 LSB in the model, so the samples leave -0.25 LSB (one code in one sample) that the model does not explain. The second integrator's output at the decisions differs from the model's by 1.4 mV on average, 0.09 LSB of the 16.4 mV that one LSB moves it at a decision.

Each sample's outputs over its six steps were also fitted with five small terms that the model leaves out: a step of each integrator's output at its release, an extra current into each summing node, and a scale of the DAC current during the search. With them the model keeps all four measured codes, and the fit leaves 0.12 to 0.27 mV rms.

| Sample | int1 release step (mV) | int1 extra current (LSB) | DAC scale in the search | int2 release step (mV) | int2 extra current (LSB) | Their share of the code error (LSB) |
|---|---|---|---|---|---|---|
| 1 | +0.61 | -0.66 | -2.7 % | -1.33 | +0.41 | +0.09 |
| 2 | -0.58 | -0.09 | -1.4 % | -0.25 | +0.18 | +0.31 |
| 3 | -0.29 | -0.19 | -1.9 % | -0.23 | -0.03 | +0.41 |
| 4 | +0.01 | +0.46 | -4.4 % | +0.73 | +0.21 | -0.69 |
| Mean | -0.06 | -0.12 | -2.6 % | -0.27 | +0.19 | +0.03 |

No term is common to the samples at a size that matters. The candidates were excluded as follows.

- A systematic offset of the search in FORCE would show in the FORCE errors, which are -0.30 to +0.17 mV (mean -0.03 mV), and the model carries each one.
- The release steps of both integrators take both signs, and their mean shares of the code error are 0.04 LSB for the first integrator and 0.01 LSB for the second. The first integrator's step is most likely ota1's offset moving as its inputs go from the output common mode in reset to the summing-node common mode.
- The round unit carries 0.64 LSB instead of 0.5 (the design failure note on the round unit), which biases every code away from zero by up to 0.14 LSB. It is common to the samples and sits in the model.
- The LSB scale explains the lean of the printed code errors, as shown above. In the search the DAC delivers 1.4 to 4.4 % less than the block decks' LSB, most likely because the summing nodes start each step at the output common mode, 0.25 V below their operating point. This is common to the samples but moves the code by 0.12 LSB at most at these codes.
- The comparator's threshold lies between 5 and 20 mV in sample 1 and between -11 and -3 mV in sample 4, and may be zero in samples 2 and 3, so it has no common sign. Its weight is 0.026 of its offset, so it moves the code by up to 0.44 LSB in sample 1.
- Layout asymmetry of the extracted first integrator would show as a release step or a current of one sign in every sample, and none does.

The extra currents absorb the spread of the untrimmed window, because the model takes the first summing node's current from the untrimmed offset. On the 910-clock run, whose untrimmed windows read up to 0.46 mV differently, the int1 current of sample 4 moves from +0.46 to +0.09 LSB while the release steps and the DAC scale stay within 0.02 mV and 0.2 %.

The code errors lean to one sign for another reason. Each corner's four samples are the same four mismatch draws, and in three of them ota2's follower output reads +2.4 to +3.4 mV, which the search weighs by 0.56 and closed loop not at all, so their codes come out 2.2 to 3.3 LSB too negative. Sample 4 reads -5.3 mV and ends 2.7 LSB too positive. In the sign-off run of e03797b (table below) the mean code errors in LSB of the drawn DAC are -1.57 at tt, -2.56 at slow_cold and -1.75 at fast_hot, against -2.19, -3.59 and -2.10 as printed in LSB of 1 mV, with samples 1 to 3 negative and sample 4 positive at every corner. The slow_cold and fast_hot samples have not been compared with the model.

### Earlier runs

The rows below were printed by the 910-clock bench and its earlier forms. Their FORCE errors were read in clocks 16 to 40 of the settle reset, where the decay of the line current moves the bridge mean by up to 0.9 mV (the design failure note on the FORCE error and the line current), and their code errors are in LSB of 1 mV.

| Run | Sample | Untrimmed (mV) | FORCE error (mV) | Code | Code error (LSB of 1 mV) | Trimmed offset (mV) | Line DC (mV) |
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

The worst trimmed offset, 2.84 mV, misses both the 2 mV row and the 1 mV aimed at. In the failing samples the code error is about 3 to 4 LSB while the FORCE error is under 1.1 mV, so the search was misled by the OTA terms of the weights table at the start of this section, which the enlarged C1 made 1.5 times heavier.

### Remedies

The plan's remedies were tried in the model's search on the four tt samples, each with its own offsets and fitted terms as above, by the same study command (`--dac build/work_offset/model_new_tt` gives the mended DAC's LSB and round unit, from `signoff sim signoff/karvane.toml model --corner tt -j 1 --out build/work_offset/model_new_tt`). The figure is the worst closed-loop offset at the kept code. A bench reading adds the window's spread of about ±0.3 mV. No circuit or logic was changed.

| Remedy | Clocks added to a calibration | Net or block it needs | Worst of four, DAC of these runs (36.2 nA) (mV) | Worst of four, mended DAC (52.2 nA) (mV) |
|---|---|---|---|---|
| Present search | 0 | | 2.47 | 2.29 |
| C1 at 0.27 of typical during the search | 0 | C1 select | 0.34 | 0.50 |
| Second integrator released 8 clocks after the first | 0 | separate second-integrator reset | 2.04 | 2.29 |
| Second integrator released 16 clocks after the first | 0 | separate second-integrator reset | 1.72 | 1.57 |
| ota2 offset at 0.63 of its own (L 3 µm top sources) | 0 | ota2 redrawn | 1.72 | 2.29 |
| Both amplifier offsets halved | 0 | both OTAs redesigned | 1.21 | 1.12 |
| Closed-loop refinement against one neighbour code | 600 | refinement logic and dither | 1.72 | 1.22 |
| C1 at 0.27 and the refinement | 600 | both | 0.34 | 0.50 |

Only the smaller C1 during the search brings all four samples under 1 mV, and it costs no clocks. It cuts the ota1 and ota2 weights from 0.47 and 0.56 to 0.10 and 0.10. The model's search is linear, so it keeps int2's sign in the MSB step but does not show int2 saturating there, which the calibration bench must still show. A later release of the second integrator lowers the amplifier weights by about a sixth (8 clocks) or a quarter (16 clocks) and raises the comparator's from 0.026 to 0.039 (16 clocks). The refinement moves a code by one at most, so it cannot reach a sample that the search misses by three LSB. With the LSB near 1 mV, rounding alone leaves about 0.5 mV, and up to 0.64 mV on one side with the present round unit, so the C1 remedy sits at the rounding there.

### The search on the small capacitor

The first integrating capacitor is now a bank of 19 units of 1.4 pF per side, of which FULL switches 12 and TUNE[2:0] the other 4, 2 and 1 (the first integrator layout guide). In run, FULL is high and TUNE holds code 3, so 15 units give 21 pF as before. In the sign step and in bits 3 to 0 the logic drives FULL low while the step integrates, so the search integrates on the 3 units of code 3, 0.2 of the run value, and the weights of ota1's and ota2's offsets fall about fivefold. The MSB step keeps the whole bank, because its trial of 16 LSB would otherwise drive the second integrator past its swing. FULL changes only while the integrators are in reset, so each step reset clears the whole bank. The loop model's search follows the same steps (karvane/model_bench.py, SEARCH_C1_UNITS and SEARCH_FULL_BITS).

The figures below come from the clean-clone CI run of commit 5953722 (transistors, the first integrator with its bank extracted, the 820-clock bench), compared with the loop model's search on each sample's own amplifier offsets by `python3 scripts/calibration_study.py CALIBRATION MODEL`, with the calibration samples of one corner and that corner's model bench folder of the same run. Code errors are in LSB of the drawn DAC (52.2, 48.9 and 54.4 nA at tt, slow_cold and fast_hot, about 1 mV at the input). The extracted network draws other mismatch than before, so these samples are not the earlier ones.

| Sample | Untrimmed (mV) | FORCE error (mV) | ota1, ota2 in reset (mV) | Code | Model code | Code error (LSB) | Trimmed (mV) | Model trimmed (mV) | Line DC (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 7.23 | -0.21 | 3.08, -1.05 | -7 | -7 | -0.27 | -0.23 | -0.29 | 0.22 |
| tt 2 | -8.36 | 0.35 | -4.29, 4.81 | 7 | 8 | -0.78 | -0.59 | 0.24 | 0.67 |
| tt 3 | 0.46 | -0.02 | -0.11, 3.66 | -1 | -1 | -0.57 | -1.29 | -0.61 | 2.47 |
| tt 4 | 5.85 | 0.00 | 2.02, -1.38 | -6 | -5 | -0.56 | -0.93 | 0.48 | 1.78 |
| slow_cold 1 | 9.38 | -0.13 | 3.06, -1.14 | -7 | -9 | 1.51 | -1.43 | -0.54 | 2.70 |
| slow_cold 2 | -7.52 | 0.41 | -4.06, 4.26 | 7 | 7 | 0.18 | 0.07 | 0.20 | 0.14 |
| slow_cold 3 | 0.75 | 0.13 | -0.08, 3.99 | -1 | -1 | -0.32 | -0.89 | -0.35 | 2.10 |
| slow_cold 4 | 5.93 | -0.08 | 1.93, -1.15 | -5 | -6 | 0.38 | -0.34 | -0.69 | 0.37 |
| fast_hot 1 | 7.40 | -0.25 | 3.12, -1.03 | -8 | -8 | -0.57 | 0.10 | -0.57 | 0.54 |
| fast_hot 2 | -7.77 | 0.68 | -4.44, 5.20 | 8 | 9 | 0.21 | -0.55 | 1.20 | 0.26 |
| fast_hot 3 | 0.93 | 0.04 | -0.23, 3.67 | 0 | -1 | 0.93 | 0.25 | -0.07 | 0.44 |
| fast_hot 4 | 6.32 | -0.02 | 2.00, -1.54 | -6 | -7 | 0.34 | -0.08 | -0.66 | 0.01 |

Every sample now trims within 1.43 mV and its line DC within 2.70 mV, under the 1.5 mV and 3.5 mV aimed at. The mean code errors are -0.54, +0.44 and +0.23 LSB at tt, slow_cold and fast_hot, so no corner leans by more than half an LSB. The model finds 6 of the 12 codes and misses the other 6 by one LSB (two by two at slow_cold sample 1), and its second integrator output at the decisions differs from the bench's by 18 to 96 mV on average, against 1.4 mV on the whole capacitor. On 3 units the summing-node common mode moves by about ±100 mV in FORCE and the second integrator comes near its swing, which the linear model does not hold, so its per-step fit (the int1 and int2 terms of the study's third table) does not apply to this search and its remedy table was not repeated. The trimmed offsets at tt are all negative (-0.23 to -1.29 mV) while their code errors are not, so the closed-loop offset after the search is not exactly the untrimmed offset plus the code times the LSB. One 2×128-clock window spreads by about ±0.3 mV, and this has not been separated further.

Two more mismatch seeds were run once at tt and slow_cold, four samples each, on the same commit with `signoff sim signoff/karvane.toml calibration --corner C --seed S -j 4 --out build/study/runs/calibration_C_seedS` (what `make calibration_seeds` runs), with 16 simulations sharing 8 cores:

| Seed and corner | Sample | Untrimmed (mV) | FORCE error (mV) | ota1, ota2 in reset (mV) | Code | Code error (LSB) | Trimmed (mV) | Line DC (mV) |
|---|---|---|---|---|---|---|---|---|
| 11, tt | 1 | -3.50 | -0.30 | -1.82, -1.04 | 2 | -1.50 | -0.72 | 1.78 |
| | 2 | -2.45 | 0.41 | -0.36, 0.02 | 2 | -0.45 | 0.15 | 0.00 |
| | 3 | -2.74 | -0.28 | -0.53, -0.80 | 2 | -0.74 | -0.45 | 1.20 |
| | 4 | -5.89 | 0.68 | -3.55, -1.78 | 6 | 0.11 | 0.23 | 0.26 |
| 11, slow_cold | 1 | -1.65 | -0.35 | -1.81, -1.12 | 3 | 1.35 | 0.31 | 0.59 |
| | 2 | -2.42 | 0.33 | -0.16, 0.06 | 2 | -0.42 | -0.07 | 0.58 |
| | 3 | -2.52 | -0.34 | -0.58, -0.57 | 2 | -0.52 | 0.17 | 0.14 |
| | 4 | -6.56 | 0.97 | -3.61, -1.88 | 7 | 0.44 | 1.51, above the 1.5 aimed at | 2.91 |
| 12, tt | 1 | -2.87 | -0.29 | -1.14, -1.51 | 3 | 0.13 | 0.19 | 0.30 |
| | 2 | -0.20 | -0.08 | -0.01, 1.07 | 0 | -0.20 | -0.06 | 0.23 |
| | 3 | -9.72 | 0.03 | -5.40, -0.32 | 9 | -0.72 | -0.01 | 0.08 |
| | 4 | 6.90 | -0.62 | 3.19, -1.14 | -7 | -0.10 | -1.31 | 2.29 |
| 12, slow_cold | 1 | -3.08 | -0.13 | -1.18, -1.49 | 3 | -0.08 | 0.26 | 0.62 |
| | 2 | 0.01 | -0.13 | 0.21, 0.92 | 0 | 0.01 | -0.31 | 0.12 |
| | 3 | -9.77 | 0.01 | -5.47, -0.50 | 9 | -0.77 | 0.29 | 0.70 |
| | 4 | 8.66 | -0.54 | 3.02, -0.93 | -7 | 1.66 | -1.54, above the 1.5 aimed at | 2.67 |

Every one of the 16 samples meets the 2 mV and 5 mV rows. Two samples at slow_cold trim to 1.51 and 1.54 mV, just above the 1.5 mV aimed at, and every line DC stays under the 3.5 mV aimed at (worst 2.91 mV). The worst trimmed offsets again sit in samples with a large untrimmed offset (6.6 to 8.7 mV) and a code error of about 0.4 to 1.7 LSB, so rounding and the FORCE term are now the largest parts of the residual.

The untrimmed window reads the closed loop before the search with the DAC at zero. In slow_cold sample 1 it reads 9.38 mV while code -7 (about -7.7 mV) leaves -1.43 mV, so the two windows disagree by about 3 mV in that sample, which the other eleven samples do not show. Its cause has not been found.

## Special cases

| Event | Result |
|---|---|
| RST_N low | State machine idle, held code zero, DONE low, FULL high, TUNE at code 3, TUNE_FAIL low, the dither low and its sequence at the seed. |
| EN falls during a search | State machine idle, with the integrators in reset and FULL high. The held code keeps its previous value and the partial result is discarded. Because EN passes a two-flop synchronizer, an EN that falls within the last two clocks before the final decision still lets the search finish, and the new code is held. |
| EN falls during the ring reset, kick or ring | State machine idle. The new offset code is held, and the tuning code and TUNE_FAIL keep their previous values. |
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
| | | 11 | full |
| | | 14 to 12 | tune[2:0] |
| | | 15 | dither_p1 |
| | | 16 | dither_p0 |
| | | 17 | dither_n1 |
| | | 18 | dither_n0 |
| | | 19 | tune_fail |

Note that d_cosim connects the first node of each bracketed list to the highest bit of the vector. List the nodes from the top bit down, as in this example:

```
Aadc [clk_loop rst_n en cal comp] [d_clk d_rst_n d_en d_cal d_comp] pin_in
.model pin_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
Acal [d_comp d_cal d_en d_rst_n d_clk]
+ [d_tune_fail d_dn0 d_dn1 d_dp0 d_dp1 d_tune2 d_tune1 d_tune0 d_full d_done d_round d_sign d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_force d_short d_reset]
+ karvane_cal_logic
.model karvane_cal_logic d_cosim simulation="build/cosim/karvane_cal_cosim.so" delay=300p
Adac [d_reset d_short d_force d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sign d_round d_done d_full d_tune2 d_tune1 d_tune0
+ d_dp1 d_dp0 d_dn1 d_dn0 d_tune_fail]
+ [l_reset l_short l_force l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_sign l_round l_done l_full l_tune2 l_tune1 l_tune0
+ l_dp1 l_dp0 l_dn1 l_dn0 l_tune_fail] pin_out
.model pin_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p
```

Each dac_bridge output enters the transistors through a sky130_fd_sc_hd__buf_2 from the PDK, and FULL and TUNE carry a 20 fF wire estimate to the bank switches. TUNE_FAIL drives only a 5 fF wire load in the harness. The path in simulation= is taken from the directory that ngspice runs in. The d_cosim delay of 300 ps stands in for the clock-to-output delay of the flip-flops, and the bridges have 100 ps delays and edges because the XSPICE defaults are 1 ns.
