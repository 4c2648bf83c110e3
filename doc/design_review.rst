Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from the
specification, the plan and the kit's corner files. Each finding below was shown
with a failing case, and the plan was changed. A second reading of the plan added
row 11, and a review of the first whole loop on transistors added rows 12 to 16.
A second review, after the model and the calibration logic had landed, read the
dither, the cost budget, the offset remedies and the RC tuning, and added rows
2.1 to 2.10. Before the first integrator's capacitor became a bank with a
search-only part, that change was read in the same way against the specification
and the plan alone, and its findings are rows 17 to 23. The right column names
the bench or run that covers each finding, and says where that part is still
pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast_hot the modulation index is only 0.28, and a second-order loop with
       its zeros at DC leaves -68 dBc of in-band quantization noise, so the SNDR
       budget could not close at 64 dB.
     - high
     - A resonator from the second integrator into the first summing nodes moves
       the zeros near 88 kHz. The budget allows -70 dBc for quantization.
     - Row sqndr_tt and row sqndr (transistors). Row sndr (model), pending.
   * - 2
     - A 30 kHz tone is 3.5 cycles in 2048 clocks, so a sine fit leaks the line's
       out-of-band noise into the band and reads near the limit.
     - high
     - A coherent 34.5 kHz tone (4 cycles), a sine fit and a Hann-windowed
       residual.
     - sqndr bench, and the pytest cases of the estimator.
   * - 3
     - With a 512-clock record the ripple bin holds almost as much shaped
       quantization noise as 40 dB of rejection allows.
     - high
     - A 2048-clock record with 16 ripple cycles, and floor_db for the
       neighbouring bins.
     - ripple bench, rejection_db and floor_db at every corner.
   * - 4
     - The trimmed offset budget dropped terms of the 32-clock search and let a
       truncating search leave up to one LSB, for 2.4 to 3.5 mV in all.
     - high
     - The search rounds through a half-LSB unit, and each block has a 3 sigma
       offset limit. The budget sums to 1.5 mV.
     - calibration bench, four mismatch samples at each corner.
   * - 5
     - In FORCE a pulse-width difference between the legs is calibrated out, and
       closed loop then shows it as an offset of the other sign.
     - high
     - Leg mismatch is held under 20 ps and carried in the budget. The padding
       delay of the switching path sits outside the FORCE path, and the dead
       time is sensed from the bridge gates instead of a delay line.
     - calibration bench, force_error_mv with mismatch on every block.
   * - 6
     - With VDDH up and VDD absent the shifters float, so the legs can land
       opposite or conduct through.
     - high
     - A VDDH-domain hold keeps both legs low while VDD is absent, and both gate
       drives of a leg come from one VDDH node.
     - power_sequence_vddh and power_sequence_vdd benches (project rows).
   * - 7
     - At the low RC corner with VDDH at 3.6 V the first integrator swings about
       0.64 V per output, leaving 170 mV at VDD 1.71 V.
     - high
     - C1 stays at 14 pF, and the second integrator grows to 6.6 pF with Rfb2
       at 120 kOhm so that its swing stays inside the rails too.
     - Row swing at every corner, and the project row swing_fast_low_vdd at ff,
       85 C, low passives and VDD 1.71 V. Row 15 enlarged both capacitors.
   * - 8
     - A signal present during CAL passes the 200 ohm short and lands the code
       anywhere.
     - medium
     - The DAC must be at zero while CAL runs, as a stated precondition.
     - Logic bench case of CAL during signal, pending.
   * - 9
     - An aborted search left a trial code on the DAC, and without a reset the
       code was unknown after power-up.
     - medium
     - RST_N clears the code. The search runs in a working register copied out
       only at DONE, and a falling EN resets only the state machine.
     - Logic bench and Icarus reset test, pending. The calibration bench runs
       RST_N, EN and CAL under d_cosim.
   * - 10
     - A 4,000-clock record at 0.42 s per clock would exceed the bench time-out.
     - medium
     - Records stay at 2048 clocks or fewer, and the cost is measured first.
     - cost bench (cpu_s_per_clock), recorded in the simulation cost note of
       doc/.
   * - 11
     - When CAL rises from closed loop, about 2.3 mA is left in the line
       inductors. In each dead time it moves the leg edges by about 1 ns, which
       can flip the sign decision and leave the full raw offset.
     - high
     - The logic holds the integrators in reset for 40 clocks with SHORT and
       FORCE asserted before the sign step. The calibration bench starts CAL
       from closed-loop operation.
     - calibration bench (offset_mv, trim_code).
   * - 12
     - SQNDR and ripple rejection are each judged on one 2048-clock window. In the
       ideal loop eight windows of the sqndr stimulus spread over 66.6 to 71.2 dB,
       and on transistors four starting phases of the ripple bench at tt gave
       35.7 to 44.0 dB against the 40 dB row.
     - high
     - Four starting phases of each bench were run at tt and slow_cold and kept as
       a table. The ripple content at 138 kHz was traced in the loop model to
       quantization noise in the band-edge bin and, at slow_cold, to a collapse
       of the comparator's gain for the ripple. The remedy found (comparator
       dither with a longer record) was reviewed into the plan and is built.
     - Window table in the record-window note, and the supply ripple note.
       Margin shortfalls listed in signoff/pending.
   * - 13
     - The sqndr figure moves with the simulator settings, by about 2 dB between
       the sign-off settings and tighter ones, which is half of the margin.
     - medium
     - A convergence study at tt over starting phases with reltol 1e-4, Gear and
       a 1 ns maximum step against the sign-off settings. A count of reverted
       comparator decisions then showed that the 7 ns step flipped the
       comparator latch at bridge edges at fast_hot (28 of 354 clocks), so the
       loop benches moved to a 1 ns largest step; the study against the new
       settings is not complete.
     - The simulator settings and largest-step sections of the simulation cost
       note, the failure note on comparator decisions, and signoff/pending.
   * - 14
     - The calibration search kept wrong trial bits. At slow_cold the
       standard-threshold reset switches were almost open (about 30 kOhm near
       1 V), so the 2-clock step reset left 15 to 30 mV on the first integrator.
     - high
     - Low-threshold reset switches in both integrators and in the input short,
       sized for under 700 ohm and 1.4 kOhm at slow_cold. The calibration bench
       prints the code error in LSB.
     - calibration bench (offset_mv, code_error_lsb) at every corner, and two
       further mismatch seeds at tt and slow_cold in the calibration note.
   * - 15
     - At fast_hot the 0 dBFS swing of both integrators reached the OTA output
       limit, the loop burst, and the headroom fell to 94.7 mV.
     - high
     - C1 is 21 pF and C2 8.6 pF, with R2 and the resonator scaled to keep the
       noise transfer function.
     - Row swing at every corner and the project row swing_fast_low_vdd at
       fast_hot with VDD at 1.71 V.
   * - 16
     - The sign-off run took 45 minutes on 8 cores, and a 2-core machine would
       need well over an hour against CI's limit.
     - medium
     - The calibration bench starts CAL after 330 clocks instead of 420. Every
       whole-loop deck writes its CPU time, and the cost of each bench at each
       corner is kept in a table.
     - CPU table of the simulation cost note.
   * - 2.1
     - A sign-off run simulates about 33,000 loop clocks with its faults, at 1.2
       to 1.5 CPU s per clock, so 40,000 to 50,000 CPU s against a budget of
       about 25,000.
     - high
     - A ledger of clocks and CPU seconds per bench, corner, sample and fault
       sets each record's length. The budget is a whole CI run within 60 minutes
       on 8 cores, and every drawn cell stays extracted in every bench.
     - The ledger in the simulation cost note, with the time of each CI run:
       55 and 58 minutes on the 8-core machine of the last runs, and 75
       minutes since the ripple record doubled. Both the plan's 60 minutes and
       the specification's 30-minute aim stay in signoff/pending (ci_time).
   * - 2.2
     - The noise in the 138 kHz bin of one 2048-clock window lies 40 to 54 dB
       below the ripple, so the ripple row misses by chance at some corner.
     - high
     - Comparator dither, and a 4096-clock ripple record where the ledger
       allows. Resonator zeros moved to 105 to 110 kHz cost 3 to 5 dB of
       in-band SQNDR in an ideal loop and were not taken.
     - Ripple row at every corner with the dither and the 4096-clock record,
       and four starting phases at tt and slow_cold (the record-window note and
       the ripple note). The row holds, but its 43 dB aim is missed at slow_cold,
       where the bin is set by quantization noise (ripple_margin in
       signoff/pending).
   * - 2.3
     - At the measured OTA offsets and weights the budget predicts about three
       misses of 2 mV in twelve samples, while the sign-off run had eight, with
       code errors of mostly one sign at a corner. A term common to the samples
       is missing.
     - high
     - Each sample's residual is compared with the model's search on that
       sample's own amplifier offsets, term by term, and each corner's mean code
       error is printed before a remedy is chosen.
     - Calibration bench (offset, line_dc, code error, the amplifier offsets
       read in the search's first reset) and the per-sample comparison in the
       calibration note. No common term beyond the round unit was found, and the
       remedy taken is the small C1 of rows 17 to 23, with which offset and
       line_dc hold at every corner and sample.
   * - 2.4
     - The dither was sized on a C2 of 4.4 pF instead of the landed 8.6 pF, and
       injected at the second integrator it reaches the resonator and is shaped
       about 5 dB worse in band than the quantization error.
     - medium
     - Cd is sized on 8.6 pF, at 32 fF for 20 mV, the low end of the plan's range
       because the model's SNDR at slow_cold pays for a larger dither. Edge
       resistors keep the charge step from kicking the second integrator. The
       logic drives 2·Cd from s[n] and Cd from the complement of s[n-1]. The
       model carries the same LFSR.
     - Model SNDR, MTPR and ripple windows with and without the dither at
       every corner, and model_agreement with the dither on both sides, the
       model carrying the same sequence, start clock and measured step (the
       loop model guide). The logic bench checks the sequence against its own
       reference on every run clock.
   * - 2.5
     - Without dither the resonator's finite DC gain leaves a dead band of about
       1 mV, so a closed-loop count cannot tell neighbouring codes.
     - medium
     - Dither runs in every closed-loop window of a calibration. A refinement,
       if built, compares the searched code with one neighbour over about 600
       clocks and is booked in the ledger.
     - The logic bench checks that the dither is off from the first clock of
       every search. The present calibration has no closed-loop window inside
       the search, and the refinement is not built, so nothing is booked in
       the ledger for it.
   * - 2.6
     - An RC measurement at each EN starts from reset with the untrimmed offset
       on the ring's centre, so the second integrator can leave its swing.
     - high
     - The ring is measured inside CAL, after the offset search, with the
       searched code on the DAC and the DAC input at zero.
     - Calibration bench at every corner and sample (count, code, TUNE_FAIL),
       and the sqndr and ripple benches, which calibrate before they record.
   * - 2.7
     - The ring's first crossing falls inside the kick, so a count from rising
       edge to rising edge can last two periods and pass a 400-clock time-out.
     - high
     - The count runs from the first change of COMP after the kick to the next
       change in the same direction, accepts 130 to 300 clocks and gives up at
       560 with TUNE_FAIL, keeping the previous code.
     - Logic bench cases (count edges, the two-clock hold, the window, the
       give-up, failure keeping the code) and the calibration bench. On
       transistors the comparator can flip for one clock at a crossing, so a
       change counts only once it has held for two clocks (design failure
       note on comparator chatter).
   * - 2.8
     - Tuning at each EN would cost about 320 clocks in each of ten loop runs per
       corner.
     - high
     - Tuning runs only inside CAL, and the ledger books it.
     - The ledger.
   * - 2.9
     - Benches that do not calibrate would judge an untuned loop where tuning
       matters.
     - high
     - The sqndr and ripple benches raise CAL and record after DONE. The other
       loop benches judge the loop before CAL, at tuning code 3.
     - Sqndr and ripple rows at every corner after CAL.
   * - 2.10
     - A one-unit C1 during the offset search needs a switch on the fixed part of
       the bank.
     - medium
     - Both banks are (12·f + 4·b2 + 2·b1 + b0)·Cu with the 12-unit part behind
       its own switch, so the search can run on the 4-unit part.
     - Calibration bench (offset weights), int1_loop and int1_search_loop phase
       margins with the first integrator's bank, and int1_loop and int2_loop at
       all eight tuning codes. The second integrator's 12-unit part has no
       switch, because only C1's size enters the offset search, and it keeps
       the 12:15:19 ratio of the first bank.
   * - 17
     - Once the RC tuning sets the code, a search that integrates on the tuned
       part alone would run on 0 to 2 units at codes 0 to 2, and at code 0 the
       first OTA has no feedback.
     - high
     - While FULL is low the tuning code is 3. The logic holds code 3 until the
       tuning is built, and FULL and TUNE change only while the integrators are
       in reset.
     - Logic bench cases (TUNE at code 3 whenever FULL is low, FULL changing only
       under reset).
   * - 18
     - With 3 units the MSB step's trial of 16 LSB drives the second integrator
       to 1.1 to 1.7 V differential, past its swing, in most samples.
     - medium
     - FULL stays high in the MSB step, whose decision needs no small C1. The
       sign step and bits 3 to 0 integrate on 3 units.
     - Logic bench (FULL in each step), calibration bench (second integrator at
       each decision).
   * - 19
     - On 4.2 pF the summing-node common mode ripples about ±100 to ±120 mV in
       FORCE, against ±29 mV on 21 pF.
     - medium
     - The first OTA's input pair must take 1.0 to 1.32 V at both extreme
       corners, which the calibration bench shows at every corner.
     - Calibration bench at every corner and sample.
   * - 20
     - Every term that the small C1 shrinks is a zero-mean mismatch draw, so a
       common term would pass through unchanged.
     - medium
     - The per-sample comparison with the model's search on each sample's own
       amplifier offsets, and each corner's mean code error, are kept beside the
       remedy. The half-LSB unit follows SIGN in the schematic.
     - Per-sample table of the calibration note.
   * - 21
     - The search weights of the plan's budget omit the resonator, which turns
       the 32 clocks into 1.8 to 2.8 rad of its ring with 3 units.
     - low
     - The model's search integrates the whole loop's state equations, so its
       weights include the resonator.
     - The model bench's offset budget.
   * - 22
     - The first integrator's loop had no stability bench with the f part open.
     - low
     - A second stability bench runs the loop with FULL low at every corner.
     - int1_search_loop in the drawn integrator's configuration.
   * - 23
     - The plan's four-unit part is b2, which is open at code 3, so it would need
       four switches to toggle each step where the 3 units at code 3 need one.
     - low
     - The search runs on the 3 units of code 3 (0.2 of typical), the better
       choice for the OTA weights.
     - Calibration bench, model's offset budget.
