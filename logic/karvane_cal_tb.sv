// Karvane calibration logic testbench

module karvane_cal_tb;

    // Mode lengths in clocks
    localparam int SYNC_CLOCKS       = 2;
    localparam int STARTUP_CLOCKS    = 8;
    localparam int SETTLE_CLOCKS     = 40;
    localparam int STEP_RESET_CLOCKS = 2;
    localparam int INTEGRATE_CLOCKS  = 32;
    localparam int FINISH_CLOCKS     = 8;
    localparam int SEARCH_CLOCKS     = SETTLE_CLOCKS + 6 * (STEP_RESET_CLOCKS + INTEGRATE_CLOCKS);

    // Ring measurement
    localparam int RING_RESET_CLOCKS   = 2;
    localparam int RING_KICK_CLOCKS    = 12;
    localparam int RING_KICK_LSB       = 16;
    localparam int RING_HOLD_CLOCKS    = 2;
    localparam int RING_MIN_CLOCKS     = 130;
    localparam int RING_MAX_CLOCKS     = 300;
    localparam int RING_GIVE_UP_CLOCKS = 560;
    localparam int RING_TYPICAL_CLOCKS = 209;
    localparam int RING_START_CLOCK    = SEARCH_CLOCKS + RING_RESET_CLOCKS + RING_KICK_CLOCKS + 1;

    localparam real HALF_PERIOD_NS = 28.305;
    localparam int  CLOCK_LIMIT    = 2000000;
    localparam int  REPORT_LIMIT   = 40;
    localparam int  MAX_CODE       = 31;
    localparam int  RANDOM_OFFSETS = 200;
    localparam int  SMALL_STEPS    = 5;

    localparam logic [2:0] TUNE_TYPICAL = 3'd3;

    // Dither sequence of x^23 + x^18 + 1 and its balance window
    // A random sequence spreads each level's count by about 0.5 % and the mean by about 0.003 units (1 sigma)
    // over 2^17 clocks, so the bounds sit near 6 sigma and a stuck or short sequence lands far outside them.
    localparam logic [22:0] DITHER_SEED          = 23'h4F1BD3;
    localparam int          DITHER_PERIOD        = 2 ** 23 - 1;
    localparam int          BALANCE_CLOCKS       = 2 ** 17;
    localparam real         BALANCE_SHARE_SPREAD = 0.03;
    localparam real         BALANCE_MEAN_LIMIT   = 0.02;

    // The 200 ohm short against the 2 kohm source lets this share of the input reach the summing nodes
    localparam real SHORT_LEAK = 200.0 / 2200.0;

    typedef struct packed {
        logic       reset_int;
        logic       short_input;
        logic       force_bridge;
        logic [4:0] trim;
        logic       sign;
        logic       round;
        logic       done;
        logic       full;
        logic [2:0] tune;
        logic       tune_fail;
    } pins_t;

    typedef enum int {CHATTER_NONE, CHATTER_BEFORE, CHATTER_AFTER, CHATTER_HOLD, CHATTER_RANDOM} chatter_t;

    typedef struct {
        int         t1;
        int         t3;
        int         last;
        int         count;
        logic       pass;
        logic [2:0] code;
    } ring_result_t;

    typedef enum int {TIE_RANDOM, TIE_HIGH, TIE_LOW} tie_t;
    typedef enum int {NO_ABORT, EN_FALLS, RST_N_FALLS} abort_t;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       en    = 1'b0;
    logic       cal   = 1'b0;
    logic       comp  = 1'b0;
    logic       reset_int, short_input, force_bridge, sign, round, done, full;
    logic [4:0] trim;
    logic [2:0] tune;
    logic       tune_fail;
    logic       dither_p1, dither_p0, dither_n1, dither_n0;
    logic [3:0] dither;
    pins_t      pins;

    karvane_cal dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (en),
        .cal          (cal),
        .comp         (comp),
        .reset_int    (reset_int),
        .short_input  (short_input),
        .force_bridge (force_bridge),
        .trim         (trim),
        .sign         (sign),
        .round        (round),
        .done         (done),
        .full         (full),
        .tune         (tune),
        .tune_fail    (tune_fail),
        .dither_p1    (dither_p1),
        .dither_p0    (dither_p0),
        .dither_n1    (dither_n1),
        .dither_n0    (dither_n0)
    );

    assign pins   = {reset_int, short_input, force_bridge, trim, sign, round, done, full, tune, tune_fail};
    assign dither = {dither_p1, dither_p0, dither_n1, dither_n0};

    // Clock and watchdog
    int clock_count = 0;

    always #(HALF_PERIOD_NS) clk = ~clk;

    always @(posedge clk) begin
        clock_count <= clock_count + 1;
        if (clock_count >= CLOCK_LIMIT)
            $fatal(1, "watchdog: the bench did not end within %0d clocks", CLOCK_LIMIT);
    end

    // Seeded streams
    logic [31:0] noise_state  = 32'h2545_f491;
    logic [31:0] offset_state = 32'h9e37_79b9;

    function automatic logic [31:0] xorshift(input logic [31:0] state);
        logic [31:0] value = state;
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    // Analog side
    // COMP is high for a positive residual, and SIGN high subtracts TRIM less half an LSB while ROUND is high.
    real  offset_mv     = 0.0;
    real  input_mv      = 0.0;
    real  integrator_mv = 0.0;
    tie_t tie           = TIE_RANDOM;

    function automatic real residual_mv();
        real dac_mv  = real'(trim) - (round ? 0.5 : 0.0);
        real seen_mv = offset_mv + SHORT_LEAK * input_mv;
        return sign ? seen_mv - dac_mv : seen_mv + dac_mv;
    endfunction

    // Decide on the loop clock edge, half a period before the logic samples COMP
    // Outside the search the loop runs closed or the integrators are held, so COMP is drawn at random.
    // While the ring is planned, the sequence of the search sets COMP one sample at a time.
    logic ring_driven = 1'b0;

    always @(negedge clk) begin
        noise_state = xorshift(noise_state);
        if (ring_driven) begin
            integrator_mv = 0.0;
        end else if (reset_int || !short_input) begin
            integrator_mv = 0.0;
            comp <= noise_state[16];
        end else begin
            integrator_mv = integrator_mv + residual_mv();
            if (integrator_mv > 0.0)
                comp <= 1'b1;
            else if (integrator_mv < 0.0)
                comp <= 1'b0;
            // Resolve an exact tie as the case asks, so that both neighbours of a half-LSB offset are reached
            else
                comp <= tie == TIE_HIGH ? 1'b1 : tie == TIE_LOW ? 1'b0 : noise_state[16];
        end
    end

    // Reference dither sequence
    // Bit k of the history holds s[n-k], and s[n] = s[n-23] xor s[n-18]. RST_N loads the seed without a
    // clock, and every later clock advances it whatever the mode, as in the logic.
    logic [22:0] history;

    function automatic logic [22:0] advance(input logic [22:0] value);
        return {value[21:0], value[22] ^ value[17]};
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= DITHER_SEED;
        else
            history <= advance(history);
    end

    // Expected state of the logic
    logic [4:0] held_trim  = '0;
    logic       held_sign  = 1'b0;
    logic       calibrated = 1'b0;
    logic [2:0] held_tune  = TUNE_TYPICAL;
    logic       held_fail  = 1'b0;

    int checks   = 0;
    int failures = 0;
    int searches = 0;
    int cal_toggles[$];

    int dither_run_clocks       = 0;
    int dither_reset_clocks     = 0;
    int dither_held_clocks      = 0;
    int dither_start_clocks     = 0;
    int dither_step_clocks      = 0;
    int dither_integrate_clocks = 0;
    int dither_stops            = 0;

    function automatic pins_t held_pins(input logic reset_level, input logic force_level, input logic done_level);
        return '{reset_int: reset_level, short_input: 1'b0, force_bridge: force_level,
                 trim: held_trim, sign: held_sign, round: 1'b0, done: done_level,
                 full: 1'b1, tune: held_tune, tune_fail: held_fail};
    endfunction

    function automatic pins_t idle_pins();
        return held_pins(1'b1, 1'b0, 1'b0);
    endfunction

    function automatic pins_t startup_pins();
        return held_pins(1'b1, 1'b1, 1'b0);
    endfunction

    function automatic pins_t run_pins();
        return held_pins(1'b0, 1'b0, calibrated);
    endfunction

    function automatic pins_t search_pins(input logic reset_level, input logic [4:0] work_trim,
                                          input logic work_sign, input logic round_level,
                                          input logic full_level);
        return '{reset_int: reset_level, short_input: 1'b1, force_bridge: 1'b1,
                 trim: work_trim, sign: work_sign, round: round_level, done: 1'b0,
                 full: full_level, tune: TUNE_TYPICAL, tune_fail: held_fail};
    endfunction

    function automatic pins_t ring_pins(input logic reset_level, input logic [4:0] dac_trim, input logic dac_sign);
        return '{reset_int: reset_level, short_input: 1'b1, force_bridge: 1'b1,
                 trim: dac_trim, sign: dac_sign, round: 1'b0, done: 1'b0,
                 full: 1'b1, tune: TUNE_TYPICAL, tune_fail: held_fail};
    endfunction

    function automatic string describe(input pins_t value);
        return $sformatf("reset %b short %b force %b trim %0d sign %b round %b done %b full %b tune %0d tune_fail %b",
                         value.reset_int, value.short_input, value.force_bridge,
                         value.trim, value.sign, value.round, value.done, value.full, value.tune,
                         value.tune_fail);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL clock %0d, %s", clock_count, message);
        else if (failures == REPORT_LIMIT + 1)
            $display("further failures are counted but not printed");
    endtask

    // Prediction of the outputs
    pins_t expected;
    string expected_label = "power-on";

    // Only the run mode has the integrators released with the input open
    function automatic logic dither_runs(input pins_t prediction);
        return !prediction.reset_int && !prediction.short_input;
    endfunction

    function automatic logic dither_running();
        return (dither_p1 ^ dither_n1) === 1'b1 && (dither_p0 ^ dither_n0) === 1'b1;
    endfunction

    // Differential dither in units of Cd, with 2*Cd on DP1 and DN1
    function automatic int dither_level();
        return 2 * int'(dither_p1) + int'(dither_p0) - 2 * int'(dither_n1) - int'(dither_n0);
    endfunction

    // Compare the dither with the reference, or with all four low outside the run mode
    task automatic compare_dither();
        logic [3:0] prediction = 4'b0000;
        checks++;
        if (dither_runs(expected)) begin
            prediction = {history[0], !history[1], !history[0], history[1]};
            dither_run_clocks++;
        end else if (rst_n !== 1'b1) begin
            dither_reset_clocks++;
        end else if (expected.short_input && expected.reset_int) begin
            dither_step_clocks++;
        end else if (expected.short_input) begin
            dither_integrate_clocks++;
        end else if (expected.force_bridge) begin
            dither_start_clocks++;
        end else begin
            dither_held_clocks++;
        end
        if (dither !== prediction)
            fail($sformatf("%s: dither p1 %b p0 %b n1 %b n0 %b, expected %b %b %b %b", expected_label,
                           dither_p1, dither_p0, dither_n1, dither_n0,
                           prediction[3], prediction[2], prediction[1], prediction[0]));
    endtask

    task automatic compare();
        checks++;
        if (pins !== expected)
            fail($sformatf("%s: %s, expected %s", expected_label, describe(pins), describe(expected)));
        compare_dither();
    endtask

    // Compare the outputs with the prediction after every clock edge
    always @(posedge clk) begin
        #1;
        compare();
    end

    // Check the capacitor bank select after every clock edge
    // FULL may change only on a clock with the integrators in reset before or after it, so the bank never
    // switches while it integrates, and the small part of C1 is used only at the typical tuning code.
    logic full_last       = 1'b1;
    logic reset_int_last  = 1'b1;
    int   full_low_clocks = 0;

    always @(posedge clk) begin
        #1;
        checks += 2;
        if (full !== 1'b1 && tune !== TUNE_TYPICAL)
            fail($sformatf("%s: tune %0d with full %b", expected_label, tune, full));
        if (full !== full_last && reset_int_last !== 1'b1 && reset_int !== 1'b1)
            fail($sformatf("%s: full changed from %b to %b outside a reset", expected_label, full_last, full));
        if (full === 1'b0)
            full_low_clocks++;
        full_last      = full;
        reset_int_last = reset_int;
    end

    // Predict the next clock, step to it and apply the planned CAL edges
    // The thread acts 2 ns after the edge, so the comparison 1 ns after the edge sees this prediction.
    task automatic next_clock(input string label, input pins_t prediction);
        expected_label = label;
        expected       = prediction;
        @(posedge clk);
        #2;
        while (cal_toggles.size() > 0 && cal_toggles[0] <= clock_count) begin
            cal = ~cal;
            void'(cal_toggles.pop_front());
        end
    endtask

    task automatic expect_clocks(input string label, input int count, input pins_t prediction);
        repeat (count)
            next_clock(label, prediction);
    endtask

    task automatic progress(input string message);
        $display("%s", message);
        $fflush();
    endtask

    // Planned ring
    // Sample 0 is COMP as the logic reads it on the clock after the first ring clock. The plan holds every
    // sample up to the give-up, and the logic stops reading it at its third accepted change.
    logic         ring_stream [RING_GIVE_UP_CLOCKS];
    logic         ring_planned = 1'b0;
    string        ring_label   = "";
    logic [31:0]  ring_state   = 32'h7f4a_7c15;
    ring_result_t ring_result;

    int rings         = 0;
    int ring_passes   = 0;
    int ring_failures = 0;
    int ring_codes[8] = '{0, 0, 0, 0, 0, 0, 0, 0};
    logic kick_seen[64];

    // Thresholds from the typical count, in real arithmetic
    function automatic int ring_threshold(input int k);
        return int'($floor(30.0 * real'(RING_TYPICAL_CLOCKS) / real'(23 + 2 * k) + 0.5));
    endfunction

    // Reference of the count, the code and the failure
    function automatic ring_result_t ring_reference();
        ring_result_t result = '{t1: -1, t3: -1, last: RING_GIVE_UP_CLOCKS - 1, count: 0, pass: 1'b0, code: '0};
        logic level  = ring_stream[0];
        int   times[$];
        int   index  = 1;
        logic held;

        // Accept a change once every sample of the hold window has the other level
        while (index + RING_HOLD_CLOCKS - 1 <= RING_GIVE_UP_CLOCKS - 1 && times.size() < 3) begin
            held = 1'b1;
            for (int offset = 0; offset < RING_HOLD_CLOCKS; offset++)
                if (ring_stream[index + offset] == level)
                    held = 1'b0;
            if (held) begin
                times.push_back(index);
                level = !level;
                index += RING_HOLD_CLOCKS;
            end else begin
                index++;
            end
        end

        // Judge the span from the first change to the next one in the same direction
        if (times.size() == 3) begin
            result.t1    = times[0];
            result.t3    = times[2];
            result.count = times[2] - times[0];
            result.last  = times[2] + RING_HOLD_CLOCKS - 1;
            result.pass  = result.count >= RING_MIN_CLOCKS && result.count <= RING_MAX_CLOCKS;
        end
        if (result.pass)
            for (int k = 1; k <= 7; k++)
                if (result.count < ring_threshold(k))
                    result.code++;
        return result;
    endfunction

    // Plan a square ring of a period in clocks, a phase in periods and a starting level
    // Chatter flips single samples at the crossings whose bit is set in the mask.
    task automatic plan_ring(input string label, input real period, input real phase, input logic level,
                             input chatter_t chatter = CHATTER_NONE, input int mask = 0);
        int crossing = 0;
        int half;

        for (int index = 0; index < RING_GIVE_UP_CLOCKS; index++) begin
            half = int'($floor(2.0 * (real'(index) / period + phase)));
            ring_stream[index] = level ^ half[0];
        end

        // Mark the chatter around each crossing in the mask
        for (int index = 3; index < RING_GIVE_UP_CLOCKS - 3; index++) begin
            if (ring_stream[index] != ring_stream[index - 1] && ring_stream[index + 1] == ring_stream[index]) begin
                if (crossing < 31 && mask[crossing]) begin
                    case (chatter)
                        CHATTER_BEFORE: ring_stream[index - 2] = ring_stream[index];
                        CHATTER_AFTER:  ring_stream[index + 1] = ring_stream[index - 1];
                        CHATTER_HOLD:   ring_stream[index + 2] = ring_stream[index - 1];
                        CHATTER_RANDOM: begin
                            for (int offset = -3; offset <= 3; offset++) begin
                                ring_state = xorshift(ring_state);
                                if (ring_state % 3 == 0)
                                    ring_stream[index + offset] = !ring_stream[index + offset];
                            end
                        end
                        default: ;
                    endcase
                    index += 3;
                end
                crossing++;
            end
        end
        ring_label   = label;
        ring_planned = 1'b1;
    endtask

    // Plan changes at t1, t2 and t3, then a ring of the same half periods
    task automatic plan_changes(input string label, input logic level, input int t1, input int t2, input int t3);
        int half = t3 - t2;
        for (int index = 0; index < RING_GIVE_UP_CLOCKS; index++) begin
            if (index < t1 || (index >= t2 && index < t3))
                ring_stream[index] = level;
            else if (index < t2 || half <= 0)
                ring_stream[index] = !level;
            else
                ring_stream[index] = level ^ !(((index - t3) / half) % 2 == 1);
        end
        ring_label   = label;
        ring_planned = 1'b1;
    endtask

    // Plan a ring that never changes
    task automatic plan_flat(input string label, input logic level);
        for (int index = 0; index < RING_GIVE_UP_CLOCKS; index++)
            ring_stream[index] = level;
        ring_label   = label;
        ring_planned = 1'b1;
    endtask

    // Plan a seeded ring of 150 to 290 clocks for a search that names none
    task automatic plan_random();
        real period;
        real phase;
        ring_state = xorshift(ring_state);
        period     = 150.0 + real'(ring_state % 1401) / 10.0;
        ring_state = xorshift(ring_state);
        phase      = real'(ring_state % 1000) / 1000.0;
        ring_state = xorshift(ring_state);
        plan_ring($sformatf("ring of %.1f clocks", period), period, phase, ring_state[7]);
    endtask

    // Move the held code 16 LSB toward and past zero, keeping the sign at exactly zero
    function automatic logic [5:0] kick_code(input logic [4:0] code_trim, input logic code_sign);
        int value = code_sign ? -int'(code_trim) : int'(code_trim);
        value = code_sign ? value + RING_KICK_LSB : value - RING_KICK_LSB;
        if (value > 0)
            return {1'b0, 5'(value)};
        else if (value < 0)
            return {1'b1, 5'(-value)};
        else
            return {code_sign, 5'd0};
    endfunction

    // Check the code against the thresholds, counts exactly at each bound
    task automatic check_thresholds();
        int expected_values[7] = '{251, 232, 216, 202, 190, 179, 169};
        for (int k = 1; k <= 7; k++) begin
            checks++;
            if (ring_threshold(k) != expected_values[k - 1])
                fail($sformatf("ring threshold %0d is %0d, expected %0d", k, ring_threshold(k), expected_values[k - 1]));
        end
        progress($sformatf("  thresholds %0d, %0d, %0d, %0d, %0d, %0d, %0d clocks", ring_threshold(1), ring_threshold(2),
                           ring_threshold(3), ring_threshold(4), ring_threshold(5), ring_threshold(6), ring_threshold(7)));
    endtask

    // Search bookkeeping
    abort_t search_abort;
    int     search_abort_clock;
    int     search_clock;
    int     search_stop_clock;
    logic   search_stopped;

    task automatic search_step(input string label, input pins_t prediction);
        if (search_stopped)
            return;
        next_clock(label, prediction);
        search_clock++;
        if (search_clock == search_abort_clock && search_abort == EN_FALLS) begin
            en = 1'b0;
            search_stop_clock = search_clock + SYNC_CLOCKS;
        end
        if (search_clock == search_abort_clock && search_abort == RST_N_FALLS)
            search_stopped = 1'b1;
        if (search_clock == search_stop_clock)
            search_stopped = 1'b1;
    endtask

    // Judge the code on the outputs against the nearest code to the offset
    task automatic check_code(input string label, input real offset);
        real clamped = offset > MAX_CODE ? real'(MAX_CODE) : offset < -MAX_CODE ? -real'(MAX_CODE) : offset;
        int  code    = sign ? int'(trim) : -int'(trim);
        real error   = clamped - real'(code);
        checks++;
        if (error > 0.5 || error < -0.5)
            fail($sformatf("%s: code %0d for an offset of %.3f mV", label, code, offset));
    endtask

    // Run one search from the run mode
    // The search ends after the first run clock, or at the abort, which for EN_FALLS lets the
    // schedule go on through the EN synchronizer.
    task automatic search(input string label, input real offset, input int cal_clocks,
                          input abort_t abort = NO_ABORT, input int abort_clock = 0);
        logic [4:0] work_trim = '0;
        logic       work_sign = 1'b0;
        logic [4:0] trial;
        logic       decision;
        logic       dither_before;
        logic [5:0] kick;

        offset_mv          = offset;
        full_low_clocks    = 0;
        search_abort       = abort;
        search_abort_clock = abort_clock;
        search_clock       = 0;
        search_stop_clock  = -1;
        search_stopped     = 1'b0;
        ring_driven        = 1'b0;
        if (!ring_planned)
            plan_random();
        ring_planned = 1'b0;
        ring_result  = ring_reference();

        // Raise CAL and pass its synchronizer
        cal = 1'b1;
        if (cal_clocks > 0)
            cal_toggles.push_back(clock_count + cal_clocks);
        expect_clocks({label, ", CAL synchronizer"}, SYNC_CLOCKS, run_pins());
        calibrated = 1'b0;

        // Stop the dither on the first settle clock
        // The last synchronizer clock is still in run, so the dither must be seen running there.
        dither_before = dither_running();
        search_step({label, ", settle"}, search_pins(1'b1, work_trim, work_sign, 1'b0, 1'b1));
        checks++;
        if (!dither_before)
            fail($sformatf("%s: dither not running on the last clock before the search", label));
        else if (dither !== 4'b0000)
            fail($sformatf("%s: dither %b on the first settle clock", label, dither));
        else
            dither_stops++;

        // Settle with the working register cleared
        repeat (SETTLE_CLOCKS - 1)
            search_step({label, ", settle"}, search_pins(1'b1, work_trim, work_sign, 1'b0, 1'b1));

        // Decide the sign, then the magnitude from the MSB
        // Every step but the MSB integrates on the small part of C1.
        for (int step = 0; step < 6; step++) begin
            trial = step == 0 ? 5'b00000 : 5'b10000 >> (step - 1);
            work_trim |= trial;
            repeat (STEP_RESET_CLOCKS)
                search_step($sformatf("%s, step %0d reset", label, step),
                            search_pins(1'b1, work_trim, work_sign, step > 0, 1'b1));
            repeat (INTEGRATE_CLOCKS)
                search_step($sformatf("%s, step %0d integrate", label, step),
                            search_pins(1'b0, work_trim, work_sign, step > 0, step == 1));
            if (search_stopped)
                return;

            @(negedge clk);
            #1;
            decision = comp;
            if (step == 0)
                work_sign = decision;
            else if (decision != work_sign)
                work_trim &= ~trial;
        end

        // Copy into the held code, reset and kick
        held_trim = work_trim;
        held_sign = work_sign;
        kick      = kick_code(held_trim, held_sign);
        repeat (RING_RESET_CLOCKS)
            search_step({label, ", ring reset"}, ring_pins(1'b1, held_trim, held_sign));
        repeat (RING_KICK_CLOCKS)
            search_step({label, ", kick"}, ring_pins(1'b0, kick[4:0], kick[5]));
        if (search_stopped)
            return;
        kick_seen[{held_sign, held_trim}] = 1'b1;

        // Ring until the third accepted change or the give-up
        ring_driven = 1'b1;
        for (int index = 0; index <= ring_result.last; index++) begin
            search_step($sformatf("%s, %s, ring sample %0d", label, ring_label, index),
                        ring_pins(1'b0, held_trim, held_sign));
            if (search_stopped)
                break;
            comp = ring_stream[index];
        end
        if (search_stopped) begin
            ring_driven = 1'b0;
            return;
        end

        // Load the code or flag the failure, and finish
        rings++;
        if (ring_result.pass) begin
            held_tune = ring_result.code;
            ring_passes++;
            ring_codes[ring_result.code]++;
        end else begin
            ring_failures++;
        end
        held_fail = !ring_result.pass;

        // Hold the last sample until the logic has read it
        search_step({label, ", finish"}, idle_pins());
        ring_driven = 1'b0;
        repeat (FINISH_CLOCKS - 1)
            search_step({label, ", finish"}, idle_pins());
        if (search_stopped)
            return;

        calibrated = 1'b1;
        searches++;
        expect_clocks({label, ", run"}, 1, run_pins());
        check_code(label, offset + SHORT_LEAK * input_mv);
        checks++;
        if (full_low_clocks != SMALL_STEPS * INTEGRATE_CLOCKS)
            fail($sformatf("%s: full low for %0d clocks, expected %0d", label, full_low_clocks,
                           SMALL_STEPS * INTEGRATE_CLOCKS));
    endtask

    task automatic enable(input string label);
        en = 1'b1;
        expect_clocks({label, ", EN synchronizer"}, SYNC_CLOCKS, idle_pins());
        expect_clocks({label, ", start-up"}, STARTUP_CLOCKS, startup_pins());
    endtask

    task automatic disable_from_run(input string label);
        en = 1'b0;
        expect_clocks({label, ", EN synchronizer"}, SYNC_CLOCKS, run_pins());
        calibrated = 1'b0;
        expect_clocks({label, ", disabled"}, 5, idle_pins());
    endtask

    // Assert RST_N between clock edges, check before and after a clock, then start again
    task automatic reset_and_restart(input string label);
        cal_toggles.delete();
        cal = 1'b0;
        #7;
        rst_n = 1'b0;
        #1;
        held_trim      = '0;
        held_sign      = 1'b0;
        held_tune      = TUNE_TYPICAL;
        held_fail      = 1'b0;
        calibrated     = 1'b0;
        ring_driven    = 1'b0;
        expected_label = {label, ", RST_N low before a clock"};
        expected       = idle_pins();
        compare();
        expect_clocks({label, ", RST_N low"}, 3, idle_pins());
        rst_n = 1'b1;
        expect_clocks({label, ", EN synchronizer after RST_N"}, SYNC_CLOCKS, idle_pins());
        expect_clocks({label, ", start-up after RST_N"}, STARTUP_CLOCKS, startup_pins());
        expect_clocks({label, ", run after RST_N"}, 10, run_pins());
    endtask

    // Count the dither levels over a long run
    task automatic dither_balance();
        int  level_counts[4] = '{0, 0, 0, 0};
        int  level_sum       = 0;
        int  level;
        real share;
        real mean;

        for (int clock = 0; clock < BALANCE_CLOCKS; clock++) begin
            next_clock("dither balance", run_pins());
            level = dither_level();
            if (level == -3 || level == -1 || level == 1 || level == 3)
                level_counts[(level + 3) / 2]++;
            level_sum += level;
            if (clock % 32768 == 32767)
                progress($sformatf("  %0d clocks", clock + 1));
        end

        // Judge each level's share and the mean
        for (int index = 0; index < 4; index++) begin
            share = real'(level_counts[index]) / real'(BALANCE_CLOCKS);
            checks++;
            if (share < 0.25 * (1.0 - BALANCE_SHARE_SPREAD) || share > 0.25 * (1.0 + BALANCE_SHARE_SPREAD))
                fail($sformatf("dither level %0d on %0d of %0d clocks", 2 * index - 3, level_counts[index],
                               BALANCE_CLOCKS));
        end
        mean = real'(level_sum) / real'(BALANCE_CLOCKS);
        checks++;
        if (mean > BALANCE_MEAN_LIMIT || mean < -BALANCE_MEAN_LIMIT)
            fail($sformatf("dither mean %.4f units over %0d clocks", mean, BALANCE_CLOCKS));
        progress($sformatf("  levels -3, -1, +1, +3 on %0d, %0d, %0d, %0d clocks, mean %.4f units",
                           level_counts[0], level_counts[1], level_counts[2], level_counts[3], mean));
    endtask

    // Step the reference from the seed until it returns
    task automatic reference_period();
        logic [22:0] value  = advance(DITHER_SEED);
        int          period = 1;

        while (value != DITHER_SEED && period <= DITHER_PERIOD) begin
            value = advance(value);
            period++;
        end
        checks++;
        if (period != DITHER_PERIOD)
            fail($sformatf("reference dither sequence repeats after %0d clocks, expected %0d", period, DITHER_PERIOD));
        progress($sformatf("  the reference repeats after %0d clocks", period));
    endtask

    real offset;
    int  half_searches;
    int  half_larger;
    int  ring_last;
    int  abort_clocks[$];
    int  kicks;

    // Search, print the ring's outcome and run a few clocks
    task automatic ring_search(input string label, input real offset, input logic report);
        search(label, offset, 3);
        if (report)
            progress($sformatf("  %s: %s, count %0d, code %0d, tune_fail %b", label,
                               ring_result.pass ? "passed" : "failed", ring_result.count, tune, tune_fail));
        expect_clocks("run after a ring", 3, run_pins());
    endtask

    initial begin
        progress("testbench of karvane_cal around an offset and comparator model");

        // Maximal length of the reference
        progress("case: period of the reference dither sequence");
        reference_period();

        // Power-on reset
        progress("case: power-on reset with EN low");
        #5;
        rst_n = 1'b0;
        #1;
        expected_label = "RST_N low before a clock";
        expected       = idle_pins();
        compare();
        expect_clocks("RST_N low", 4, idle_pins());
        rst_n = 1'b1;
        expect_clocks("EN low after RST_N", 10, idle_pins());

        // CAL while EN is low
        progress("case: CAL while EN is low, then EN rising with CAL high");
        cal_toggles.push_back(clock_count + 1);
        cal_toggles.push_back(clock_count + 6);
        expect_clocks("CAL pulse with EN low", 300, idle_pins());
        cal = 1'b1;
        expect_clocks("CAL high with EN low", 20, idle_pins());
        enable("EN rises with CAL high");
        expect_clocks("run with CAL high from before EN", 300, run_pins());
        cal = 1'b0;
        expect_clocks("run after CAL falls", 10, run_pins());

        // CAL during start-up
        progress("case: CAL rising during start-up");
        disable_from_run("EN falls in run");
        cal_toggles.push_back(clock_count + 4);
        cal_toggles.push_back(clock_count + 300);
        enable("EN rises before CAL");
        expect_clocks("run after CAL rose during start-up", 300, run_pins());

        // First search
        progress("case: first search");
        search("offset +7.3 mV", 7.3, 4);
        expect_clocks("run after the first search", 20, run_pins());

        // Dither balance
        progress($sformatf("case: dither levels over %0d run clocks", BALANCE_CLOCKS));
        dither_balance();

        // Offset sweep
        progress("case: offset sweep from -34 to +34 mV in steps of 0.25 mV");
        half_searches = 0;
        half_larger   = 0;
        for (int step = -136; step <= 136; step++) begin
            offset = 0.25 * step;
            if (step % 4 == 2 || step % 4 == -2) begin
                for (int high = 0; high < 2; high++) begin
                    tie = high == 1 ? TIE_HIGH : TIE_LOW;
                    search($sformatf("sweep %.2f mV, ties %s", offset, high == 1 ? "high" : "low"), offset, 3);
                    half_searches++;
                    if (real'(trim) > (offset < 0.0 ? -offset : offset))
                        half_larger++;
                    expect_clocks("run in the sweep", 3, run_pins());
                end
                tie = TIE_RANDOM;
            end else begin
                search($sformatf("sweep %.2f mV", offset), offset, 3);
                expect_clocks("run in the sweep", 3, run_pins());
            end
        end
        progress($sformatf("  %0d searches so far, %0d at half-LSB offsets with %0d rounded to the larger magnitude",
                           searches, half_searches, half_larger));

        // Random offsets
        progress($sformatf("case: %0d seeded random offsets within 36 mV, random CAL widths and gaps", RANDOM_OFFSETS));
        for (int draw = 0; draw < RANDOM_OFFSETS; draw++) begin
            offset_state = xorshift(offset_state);
            offset = (real'(offset_state % 72001) - 36000.0) / 1000.0;
            offset_state = xorshift(offset_state);
            search($sformatf("random %.3f mV", offset), offset, 1 + int'(offset_state % 40));
            offset_state = xorshift(offset_state);
            expect_clocks("run between random searches", 1 + int'(offset_state % 30), run_pins());
        end
        progress($sformatf("  %0d searches so far", searches));

        // CAL held high
        progress("case: CAL held high through a search and after it");
        search("CAL held high, offset -18.4 mV", -18.4, 0);
        expect_clocks("run with CAL still high", 600, run_pins());
        cal = 1'b0;
        expect_clocks("run after CAL falls", 10, run_pins());

        // CAL pulsed again during a search
        progress("case: CAL pulsed again during a search");
        cal_toggles.push_back(clock_count + 4);
        cal_toggles.push_back(clock_count + 60);
        cal_toggles.push_back(clock_count + 64);
        cal_toggles.push_back(clock_count + 200);
        cal_toggles.push_back(clock_count + 500);
        search("second CAL edge in the search, offset +25.7 mV", 25.7, 0);
        expect_clocks("run after the search with a second CAL edge", 300, run_pins());

        // EN falling in run
        progress("case: EN falling in run keeps the held code");
        search("offset -3.6 mV", -3.6, 2);
        disable_from_run("EN falls in run");
        enable("EN rises again");
        expect_clocks("run with the kept code", 20, run_pins());

        // CAL with a signal at the input
        // The datasheet forbids it. The case shows that the search trims the leak through the short as offset.
        progress("case: CAL with 100 mV DC at the input");
        input_mv = 100.0;
        search("offset +3.2 mV with 100 mV at the input", 3.2, 4);
        progress($sformatf("  code %0d for an offset of +3.2 mV with 100 mV at the input", sign ? int'(trim) : -int'(trim)));
        input_mv = 0.0;
        expect_clocks("run after the search with a signal", 5, run_pins());

        // Ring periods across the accepted span and beyond it
        progress("case: ring periods from 126 to 304 clocks, drawn phases, both starting levels");
        for (int period = 126; period <= 304; period++) begin
            ring_state = xorshift(ring_state);
            plan_ring($sformatf("period %0d", period), real'(period), real'(ring_state % 1000) / 1000.0, period[0]);
            ring_state = xorshift(ring_state);
            ring_search($sformatf("period %0d", period), (real'(ring_state % 6201) - 3100.0) / 100.0,
                        period % 20 == 0);
        end

        // Ring phases against the kick
        progress("case: ring of 209 clocks at 20 phases against the kick, both starting levels");
        for (int index = 0; index < 40; index++) begin
            plan_ring($sformatf("phase %.2f", 0.05 * (index / 2)), 209.0, 0.05 * (index / 2), index[0]);
            ring_search($sformatf("phase %.2f, level %0d", 0.05 * (index / 2), index[0]), 4.1, index % 10 == 0);
        end

        // Rings too slow for the span or the give-up
        progress("case: rings too slow for the accepted span or the give-up, and flat");
        plan_ring("period 175", 175.0, 0.3, 1'b0);
        ring_search("period 175 before the slow rings", -6.8, 1'b1);
        plan_ring("period 400", 400.0, 0.1, 1'b1);
        ring_search("period 400", 12.2, 1'b1);
        plan_ring("period 700", 700.0, 0.6, 1'b0);
        ring_search("period 700", 12.2, 1'b1);
        plan_ring("period 1200", 1200.0, 0.3, 1'b1);
        ring_search("period 1200", -30.5, 1'b1);
        plan_flat("flat low", 1'b0);
        ring_search("flat low", 0.2, 1'b1);
        plan_flat("flat high", 1'b1);
        ring_search("flat high", -0.2, 1'b1);
        plan_ring("period 250", 250.0, 0.7, 1'b1);
        ring_search("period 250 after the failures", 8.8, 1'b1);
        plan_ring("period 126", 126.0, 0.2, 1'b1);
        ring_search("period 126", 8.8, 1'b1);
        plan_ring("period 209", 209.0, 0.0, 1'b0);
        ring_search("period 209 after a failure", 8.8, 1'b1);

        // Counts at each bound
        progress("case: counts at the span's ends and at each threshold, one clock either side");
        for (int index = 0; index < 27; index++) begin
            int count;
            int t1;
            if (index < 6)
                count = index < 3 ? RING_MIN_CLOCKS - 1 + index : RING_MAX_CLOCKS - 4 + index;
            else
                count = ring_threshold(1 + (index - 6) / 3) - 1 + (index - 6) % 3;
            t1 = 2 + (index * 7) % 60;
            plan_changes($sformatf("count %0d", count), index[0], t1, t1 + count / 2 + index % 5 - 2, t1 + count);
            ring_search($sformatf("count %0d", count), real'(index) - 13.3, 1'b1);
            if (index % 3 == 1) begin
                plan_changes($sformatf("count %0d, short first half", count), !index[0], t1, t1 + RING_HOLD_CLOCKS,
                             t1 + count);
                ring_search($sformatf("count %0d, short first half", count), 13.3 - real'(index), 1'b1);
            end
        end

        // Third change on the last sample, and one sample late
        progress("case: third change accepted on the last sample, and one sample after it");
        plan_changes("count 300 ending on sample 559", 1'b0, 258, 408, 558);
        ring_search("count 300 ending on sample 559", 3.3, 1'b1);
        plan_changes("count 300 ending on sample 560", 1'b1, 259, 409, 559);
        ring_search("count 300 ending on sample 560", 3.3, 1'b1);
        plan_changes("count 200 ending on sample 559", 1'b1, 358, 458, 558);
        ring_search("count 200 ending on sample 559", -3.3, 1'b1);

        // Chatter at the crossings
        progress("case: one-clock chatter before and after the crossings, and changes held for exactly the hold");
        for (int index = 0; index < 48; index++) begin
            chatter_t chatter;
            int       mask;
            real      period;
            case (index % 4)
                0: chatter = CHATTER_BEFORE;
                1: chatter = CHATTER_AFTER;
                2: chatter = CHATTER_HOLD;
                default: chatter = CHATTER_RANDOM;
            endcase
            case ((index / 4) % 4)
                0: mask = 1;
                1: mask = 2;
                2: mask = 4;
                default: mask = -1;
            endcase
            period = index < 16 ? 140.0 : index < 32 ? 209.0 : 290.0;
            plan_ring($sformatf("period %.0f, %s at crossings %0h", period, chatter.name(), mask[3:0]),
                      period, 0.13 * real'(index % 7), index[4], chatter, mask);
            ring_search($sformatf("chatter %0d", index), 17.7 - real'(index) * 0.7, index % 4 != 3);
        end

        // Random chatter over drawn rings
        progress("case: 100 drawn rings with random chatter at every crossing");
        for (int index = 0; index < 100; index++) begin
            real period;
            ring_state = xorshift(ring_state);
            period     = 120.0 + real'(ring_state % 2000) / 10.0;
            ring_state = xorshift(ring_state);
            plan_ring($sformatf("period %.1f with chatter", period), period, real'(ring_state % 1000) / 1000.0,
                      ring_state[11], CHATTER_RANDOM, -1);
            ring_search($sformatf("random chatter %0d", index), -20.0 + 0.4 * real'(index), 1'b0);
        end

        // EN falling during a search or its ring
        // An EN fall up to two clocks before the copy still lands the new code, because of the synchronizer,
        // and an EN fall on the second-to-last ring clock still lands the tuning code.
        // Clocks 60, 90, 150 and 240 stop the sign step, the MSB step, bit 2 and bit 0 while they integrate.
        progress("case: EN falling during a search and its ring");
        plan_ring("period 175", 175.0, 0.4, 1'b1);
        ring_result = ring_reference();
        ring_last   = RING_START_CLOCK + ring_result.last;
        abort_clocks = '{1, 20, 40, 41, 60, 75, 90, 150, 240, SEARCH_CLOCKS - 2, SEARCH_CLOCKS - 1,
                         SEARCH_CLOCKS + 1, SEARCH_CLOCKS + 2, SEARCH_CLOCKS + 8, RING_START_CLOCK - 1,
                         RING_START_CLOCK, RING_START_CLOCK + 100, ring_last - 2, ring_last - 1, ring_last,
                         ring_last + FINISH_CLOCKS - SYNC_CLOCKS};
        foreach (abort_clocks[index]) begin
            int abort_clock;
            abort_clock = abort_clocks[index];
            plan_ring("period 250", 250.0, 0.2, 1'b0);
            search("previous code, offset +9.6 mV", 9.6, 4);
            expect_clocks("run before the aborted search", 5, run_pins());
            if (index % 2 == 1) begin
                plan_flat("flat", 1'b1);
                search("previous failure, offset +9.6 mV", 9.6, 4);
                expect_clocks("run before the aborted search", 5, run_pins());
            end
            plan_ring("period 175", 175.0, 0.4, 1'b1);
            search($sformatf("EN falls at search clock %0d, offset -22.2 mV", abort_clock), -22.2, 4,
                   EN_FALLS, abort_clock);
            calibrated = 1'b0;
            expect_clocks($sformatf("disabled after EN fell at search clock %0d", abort_clock), 5, idle_pins());
            progress($sformatf("  EN fell at search clock %0d, held code %0d, tuning code %0d, tune_fail %b", abort_clock,
                               sign ? int'(trim) : -int'(trim), tune, tune_fail));
            enable("EN rises after the aborted search");
            expect_clocks("run after the aborted search", 5, run_pins());
        end

        // RST_N during a search, its ring and in run
        // Clocks 60 and 200 assert RST_N while the sign step and bit 1 integrate on the small part of C1.
        progress("case: RST_N asserted during a search, its ring and in run");
        abort_clocks = '{1, 40, 41, 60, 100, 200, SEARCH_CLOCKS, SEARCH_CLOCKS + 1, SEARCH_CLOCKS + 8,
                         RING_START_CLOCK + 50, ring_last, ring_last + 3, 0};
        foreach (abort_clocks[index]) begin
            int abort_clock;
            abort_clock = abort_clocks[index];
            plan_ring("period 250", 250.0, 0.4, 1'b0);
            search("previous code, offset -14.3 mV", -14.3, 4);
            plan_flat("flat", 1'b0);
            search("previous failure, offset -14.3 mV", -14.3, 4);
            expect_clocks("run before RST_N", 5, run_pins());
            if (abort_clock > 0) begin
                plan_ring("period 175", 175.0, 0.4, 1'b1);
                search($sformatf("RST_N at search clock %0d, offset +27.4 mV", abort_clock), 27.4, 4,
                       RST_N_FALLS, abort_clock);
                reset_and_restart($sformatf("RST_N at search clock %0d", abort_clock));
            end else begin
                reset_and_restart("RST_N in run");
            end
        end
        search("offset +5.0 mV after RST_N", 5.0, 4);
        expect_clocks("run after the last search", 20, run_pins());

        // Every held code must have been kicked
        kicks = 0;
        for (int index = 0; index < 64; index++)
            if (kick_seen[index] === 1'b1)
                kicks++;
        checks++;
        if (kicks != 64)
            fail($sformatf("kicks seen from %0d of the 64 held codes", kicks));

        progress($sformatf("  dither against the reference on %0d run clocks, off on %0d under RST_N, %0d disabled or finishing,",
                           dither_run_clocks, dither_reset_clocks, dither_held_clocks));
        progress($sformatf("  %0d in start-up, %0d in settle, step and ring resets and %0d integrating or ringing, stopped on the first settle clock of %0d searches",
                           dither_start_clocks, dither_step_clocks, dither_integrate_clocks, dither_stops));
        progress($sformatf("  %0d rings, %0d passed and %0d failed, codes 0 to 7 on %0d, %0d, %0d, %0d, %0d, %0d, %0d, %0d, kicks from %0d held codes",
                           rings, ring_passes, ring_failures, ring_codes[0], ring_codes[1], ring_codes[2], ring_codes[3],
                           ring_codes[4], ring_codes[5], ring_codes[6], ring_codes[7], kicks));
        progress($sformatf("end of the testbench after %0d searches, %0d checks and %0d clocks", searches, checks, clock_count));
        $display("failures = %0d", failures);
        $fflush();
        $finish;
    end

endmodule
