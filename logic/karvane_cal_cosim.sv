// Karvane calibration logic for d_cosim

module karvane_cal_cosim (
    input  logic [4:0]  pins_in,
    output logic [19:0] pins_out
);

    // Scalar ports are reordered by vlnggen, so the pins travel as two vectors.
    // The logic clocks on the falling edge of the loop clock, half a period after the comparator decides.
    karvane_cal calibration (
        .clk          (~pins_in[0]),
        .rst_n        (pins_in[1]),
        .en           (pins_in[2]),
        .cal          (pins_in[3]),
        .comp         (pins_in[4]),
        .reset_int    (pins_out[0]),
        .short_input  (pins_out[1]),
        .force_bridge (pins_out[2]),
        .trim         (pins_out[7:3]),
        .sign         (pins_out[8]),
        .round        (pins_out[9]),
        .done         (pins_out[10]),
        .full         (pins_out[11]),
        .tune         (pins_out[14:12]),
        .dither_p1    (pins_out[15]),
        .dither_p0    (pins_out[16]),
        .dither_n1    (pins_out[17]),
        .dither_n0    (pins_out[18]),
        .tune_fail    (pins_out[19])
    );

endmodule
