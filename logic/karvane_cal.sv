// Karvane calibration logic

module karvane_cal #(
    parameter int STARTUP_CLOCKS    = 8,
    parameter int SETTLE_CLOCKS     = 40,
    parameter int STEP_RESET_CLOCKS = 2,
    parameter int INTEGRATE_CLOCKS  = 32,
    parameter int RING_RESET_CLOCKS = 2,
    parameter int RING_KICK_CLOCKS = 12,
    parameter int RING_KICK_LSB = 16,
    parameter int RING_HOLD_CLOCKS = 2,
    parameter int RING_MIN_CLOCKS = 130,
    parameter int RING_MAX_CLOCKS = 300,
    parameter int RING_GIVE_UP_CLOCKS = 560,
    parameter int RING_TYPICAL_CLOCKS = 209,
    parameter int FINISH_CLOCKS     = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal,
    input  logic       comp,
    output logic       reset_int,
    output logic       short_input,
    output logic       force_bridge,
    output logic [4:0] trim,
    output logic       sign,
    output logic       round,
    output logic       done,
    output logic       full,
    output logic [2:0] tune,
    output logic       tune_fail,
    output logic       dither_p1,
    output logic       dither_p0,
    output logic       dither_n1,
    output logic       dither_n0
);

    // The sum bounds every count, so the counter fits whichever count is changed.
    localparam int COUNT_WIDTH = $clog2(STARTUP_CLOCKS + SETTLE_CLOCKS + STEP_RESET_CLOCKS
                                        + INTEGRATE_CLOCKS + FINISH_CLOCKS + RING_RESET_CLOCKS
                                        + RING_KICK_CLOCKS + RING_GIVE_UP_CLOCKS);
    localparam int HOLD_WIDTH  = $clog2(RING_HOLD_CLOCKS + 1);

    localparam logic [2:0] TUNE_TYPICAL = 3'd3;

    // Any non-zero state of the 23-bit sequence
    localparam logic [22:0] LFSR_SEED = 23'h4F1BD3;

    typedef enum logic [3:0] {
        IDLE,
        STARTUP,
        RUN,
        SETTLE,
        STEP_RESET,
        INTEGRATE,
        RING_RESET,
        KICK,
        RING,
        FINISH
    } state_t;

    // Count at which the ring picks code k over code k - 1
    // The period scales with 12 + code, so the bound sits halfway between codes k - 1 and k, rounded half up.
    function automatic int ring_threshold(input int k);
        ring_threshold = (60 * RING_TYPICAL_CLOCKS + 23 + 2 * k) / (2 * (23 + 2 * k));
    endfunction

    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [4:0]             trial, trial_next;

    logic       en_meta, en_sync;
    logic       cal_meta, cal_sync, cal_last;
    logic       cal_rise;

    logic [4:0] work_trim, work_trim_next;
    logic       work_sign, work_sign_next;
    logic [4:0] held_trim, held_trim_next;
    logic       held_sign, held_sign_next;
    logic [2:0] held_tune, held_tune_next;
    logic       tune_fail_next;

    logic                   ring_level, ring_level_next;
    logic [HOLD_WIDTH-1:0]  ring_hold, ring_hold_next;
    logic [1:0]             ring_changes, ring_changes_next;
    logic [COUNT_WIDTH-1:0] ring_start, ring_start_next;
    logic [COUNT_WIDTH-1:0] ring_length;
    logic [2:0]             ring_code;
    logic                   ring_end, ring_pass;
    logic [4:0]             kick_trim;
    logic                   kick_sign;

    logic       reset_int_next, short_input_next, force_bridge_next;
    logic [4:0] trim_next;
    logic       sign_next, round_next, done_next;
    logic       full_next;
    logic [2:0] tune_next;
    logic       searching_next, measuring_next;
    logic [22:0] lfsr, lfsr_next;
    logic       dither_next;

    // Synchronize the pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            en_meta  <= en;
            en_sync  <= en_meta;
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_last <= cal_sync;
        end
    end

    assign cal_rise = cal_sync && !cal_last;

    // Sequence the modes and the search
    always_comb begin
        state_next     = state;
        count_next     = count + 1'b1;
        trial_next     = trial;
        work_trim_next = work_trim;
        work_sign_next = work_sign;
        held_trim_next = held_trim;
        held_sign_next = held_sign;
        held_tune_next = held_tune;
        tune_fail_next = tune_fail;
        done_next      = done;

        ring_level_next   = ring_level;
        ring_hold_next    = ring_hold;
        ring_changes_next = ring_changes;
        ring_start_next   = ring_start;
        ring_length       = count - ring_start;
        ring_end          = 1'b0;
        ring_pass         = 1'b0;
        ring_code         = '0;

        if (!en_sync) begin
            state_next = IDLE;
            count_next = '0;
            done_next  = 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state_next = STARTUP;
                    count_next = '0;
                end

                STARTUP: begin
                    if (count == COUNT_WIDTH'(STARTUP_CLOCKS - 1)) begin
                        state_next = RUN;
                        count_next = '0;
                    end
                end

                RUN: begin
                    count_next = '0;
                    if (cal_rise) begin
                        state_next     = SETTLE;
                        trial_next     = '0;
                        work_trim_next = '0;
                        work_sign_next = 1'b0;
                        done_next      = 1'b0;
                    end
                end

                SETTLE: begin
                    if (count == COUNT_WIDTH'(SETTLE_CLOCKS - 1)) begin
                        state_next = STEP_RESET;
                        count_next = '0;
                    end
                end

                STEP_RESET: begin
                    if (count == COUNT_WIDTH'(STEP_RESET_CLOCKS - 1)) begin
                        state_next = INTEGRATE;
                        count_next = '0;
                    end
                end

                // Decide the bit on the last integrate clock
                // A trial bit is kept while COMP still agrees with the sign, because the trim has not yet overshot.
                INTEGRATE: begin
                    if (count == COUNT_WIDTH'(INTEGRATE_CLOCKS - 1)) begin
                        count_next = '0;
                        if (trial == '0) begin
                            work_sign_next = comp;
                        end else if (comp != work_sign) begin
                            work_trim_next = work_trim & ~trial;
                        end

                        if (trial == 5'b00001) begin
                            state_next     = RING_RESET;
                            held_trim_next = work_trim_next;
                            held_sign_next = work_sign_next;
                        end else begin
                            state_next     = STEP_RESET;
                            trial_next     = (trial == '0) ? 5'b10000 : trial >> 1;
                            work_trim_next = work_trim_next | trial_next;
                        end
                    end
                end

                RING_RESET: begin
                    if (count == COUNT_WIDTH'(RING_RESET_CLOCKS - 1)) begin
                        state_next = KICK;
                        count_next = '0;
                    end
                end

                KICK: begin
                    if (count == COUNT_WIDTH'(RING_KICK_CLOCKS - 1)) begin
                        state_next = RING;
                        count_next = '0;
                    end
                end

                // Time the ring from the first accepted change of COMP to the third
                // A change counts only once COMP has held the new level for RING_HOLD_CLOCKS samples, because
                // a slow crossing can chatter for a clock. Acceptance lags each change by the same number of
                // clocks, so the span between acceptances is the period.
                RING: begin
                    if (count == '0) begin
                        ring_level_next   = comp;
                        ring_hold_next    = '0;
                        ring_changes_next = '0;
                    end else if (comp == ring_level) begin
                        ring_hold_next = '0;
                    end else if (ring_hold != HOLD_WIDTH'(RING_HOLD_CLOCKS - 1)) begin
                        ring_hold_next = ring_hold + 1'b1;
                    end else begin
                        ring_level_next   = comp;
                        ring_hold_next    = '0;
                        ring_changes_next = ring_changes + 1'b1;
                        if (ring_changes == 2'd0)
                            ring_start_next = count;
                        if (ring_changes == 2'd2) begin
                            ring_end  = 1'b1;
                            ring_pass = ring_length >= COUNT_WIDTH'(RING_MIN_CLOCKS)
                                        && ring_length <= COUNT_WIDTH'(RING_MAX_CLOCKS);
                        end
                    end

                    if (count == COUNT_WIDTH'(RING_GIVE_UP_CLOCKS - 1))
                        ring_end = 1'b1;

                    // Pick the code, or keep the previous one and flag the failure
                    for (int k = 1; k <= 7; k++)
                        if (ring_length < COUNT_WIDTH'(ring_threshold(k)))
                            ring_code = ring_code + 1'b1;

                    if (ring_end) begin
                        state_next     = FINISH;
                        count_next     = '0;
                        tune_fail_next = !ring_pass;
                        if (ring_pass)
                            held_tune_next = ring_code;
                    end
                end

                FINISH: begin
                    if (count == COUNT_WIDTH'(FINISH_CLOCKS - 1)) begin
                        state_next = RUN;
                        count_next = '0;
                        done_next  = 1'b1;
                    end
                end

                default: begin
                    state_next = IDLE;
                    count_next = '0;
                end
            endcase
        end
    end

    // Decode the outputs of the next state
    always_comb begin
        searching_next    = state_next == SETTLE || state_next == STEP_RESET || state_next == INTEGRATE;
        measuring_next    = state_next == RING_RESET || state_next == KICK || state_next == RING;
        reset_int_next    = state_next != RUN && state_next != INTEGRATE && state_next != KICK
                            && state_next != RING;
        short_input_next  = searching_next || measuring_next;
        force_bridge_next = searching_next || measuring_next || state_next == STARTUP;
        round_next        = (state_next == STEP_RESET || state_next == INTEGRATE) && trial_next != '0;

        // Kick the held code toward and past zero, so the DAC stays within its range
        if (held_trim_next >= 5'(RING_KICK_LSB)) begin
            kick_trim = held_trim_next - 5'(RING_KICK_LSB);
            kick_sign = held_sign_next;
        end else begin
            kick_trim = 5'(RING_KICK_LSB) - held_trim_next;
            kick_sign = !held_sign_next;
        end

        if (searching_next) begin
            trim_next = work_trim_next;
            sign_next = work_sign_next;
        end else if (state_next == KICK) begin
            trim_next = kick_trim;
            sign_next = kick_sign;
        end else begin
            trim_next = held_trim_next;
            sign_next = held_sign_next;
        end

        // Integrate on the small part of C1 in the sign step and bits 3 to 0
        // The MSB step keeps the whole bank, because its 16 LSB trial would drive the second integrator out of
        // its swing on the small part. FULL changes only on a clock that starts or ends a reset, so the bank
        // switches while the integrators are held.
        full_next = !(state_next == INTEGRATE && trial_next != 5'b10000);

        // Search and ring at the typical code, and run at the held one
        tune_next = searching_next || measuring_next ? TUNE_TYPICAL : held_tune_next;

        // Dither only while the loop runs closed
        dither_next = state_next == RUN;
    end

    // Advance the sequence on every clock
    // x^23 + x^18 + 1 is maximal, so s[n] = lfsr[0] repeats only after 2^23 - 1 clocks.
    assign lfsr_next = {lfsr[21:0], lfsr[22] ^ lfsr[17]};

    // Register state and outputs
    // Every output is a flop so that no decode glitch reaches the analog switches.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            trial        <= '0;
            work_trim    <= '0;
            work_sign    <= 1'b0;
            held_trim    <= '0;
            held_sign    <= 1'b0;
            held_tune    <= TUNE_TYPICAL;
            tune_fail    <= 1'b0;
            ring_level   <= 1'b0;
            ring_hold    <= '0;
            ring_changes <= '0;
            ring_start   <= '0;
            reset_int    <= 1'b1;
            short_input  <= 1'b0;
            force_bridge <= 1'b0;
            trim         <= '0;
            sign         <= 1'b0;
            round        <= 1'b0;
            done         <= 1'b0;
            full         <= 1'b1;
            tune         <= TUNE_TYPICAL;
            lfsr         <= LFSR_SEED;
            dither_p1    <= 1'b0;
            dither_p0    <= 1'b0;
            dither_n1    <= 1'b0;
            dither_n0    <= 1'b0;
        end else begin
            state        <= state_next;
            count        <= count_next;
            trial        <= trial_next;
            work_trim    <= work_trim_next;
            work_sign    <= work_sign_next;
            held_trim    <= held_trim_next;
            held_sign    <= held_sign_next;
            held_tune    <= held_tune_next;
            tune_fail    <= tune_fail_next;
            ring_level   <= ring_level_next;
            ring_hold    <= ring_hold_next;
            ring_changes <= ring_changes_next;
            ring_start   <= ring_start_next;
            reset_int    <= reset_int_next;
            short_input  <= short_input_next;
            force_bridge <= force_bridge_next;
            trim         <= trim_next;
            sign         <= sign_next;
            round        <= round_next;
            done         <= done_next;
            full         <= full_next;
            tune         <= tune_next;
            lfsr         <= lfsr_next;

            // Drive 2*Cd from s[n] and Cd from the complement of s[n-1]
            dither_p1    <= dither_next &&  lfsr_next[0];
            dither_p0    <= dither_next && !lfsr_next[1];
            dither_n1    <= dither_next && !lfsr_next[0];
            dither_n0    <= dither_next &&  lfsr_next[1];
        end
    end

endmodule
