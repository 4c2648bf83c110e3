// Ring measurement parameters in the calibration logic's form
module ring_parameters #(
    parameter int STEP_RESET_CLOCKS = 2,
    parameter int RING_RESET_CLOCKS = 2,
    parameter int RING_KICK_CLOCKS = 12,
    parameter int RING_KICK_LSB = 16,
    parameter int RING_HOLD_CLOCKS = 2,
    parameter int RING_MIN_CLOCKS = 130,
    parameter int RING_MAX_CLOCKS = 300,
    parameter int RING_GIVE_UP_CLOCKS = 560,
    parameter int RING_TYPICAL_CLOCKS = 209
) ();
endmodule
