// Karvane calibration logic reset test

module karvane_cal_reset_tb;

    localparam int RESET_CLOCKS   = 4;
    localparam int RELEASE_CLOCKS = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en, cal, comp;
    logic        reset_int, short_input, force_bridge, sign, round, done, full;
    logic [4:0]  trim;
    logic [2:0]  tune;
    logic        tune_fail;
    logic        dither_p1, dither_p0, dither_n1, dither_n0;
    logic [19:0] outputs;
    int          unknown_outputs = 0;
    int          samples = 0;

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

    assign outputs = {tune_fail, dither_n0, dither_n1, dither_p0, dither_p1, tune, full, done, round, sign, trim,
                      force_bridge, short_input, reset_int};

    // Count the unknown output bits
    task automatic sample(input string label);
        int found = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                found++;
        samples++;
        if (found > 0)
            $display("unknown: %0d output bits (%b) %s", found, outputs, label);
        unknown_outputs += found;
    endtask

    task automatic tick();
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    endtask

    initial begin
        $display("reset test: karvane_cal with its inputs unknown during RST_N");

        // Assert RST_N before any clock, from an unknown level
        {rst_n, en, cal, comp} = 4'bxxxx;
        #5 rst_n = 1'b0;
        #1 sample("with RST_N low before any clock");

        // Reset from every input level, then release and clock
        for (int levels = 0; levels < 8; levels++) begin
            {en, cal, comp} = 3'bxxx;
            rst_n = 1'b0;
            #1 sample($sformatf("with RST_N low, levels %b to come", levels[2:0]));
            repeat (RESET_CLOCKS) begin
                tick();
                sample($sformatf("on a clock with RST_N low, levels %b to come", levels[2:0]));
            end

            {en, cal, comp} = levels[2:0];
            #5 rst_n = 1'b1;
            #1 sample($sformatf("at the release with EN, CAL, COMP at %b", levels[2:0]));
            repeat (RELEASE_CLOCKS) begin
                tick();
                sample($sformatf("on a clock after the release with EN, CAL, COMP at %b", levels[2:0]));
            end
            $display("  levels %b done", levels[2:0]);
        end

        $display("reset test: %0d samples of %0d output bits", samples, $bits(outputs));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
