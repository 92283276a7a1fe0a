// =============================================================================
// calibration_cosim.sv
// Calibration sequencer wrapped for ngspice d_cosim
// =============================================================================

// The ports of the top module come out of vlnggen reordered, so every signal
// travels in one input and one output vector.
//   din  = {clk, rst_n, amp, zc, thr_offset[5:0]}
//   dout = {cal_done, amp_code[7:0], zc_code[7:0]}

module calibration_cosim (
    input  logic [9:0]  din,
    output logic [16:0] dout
);

    logic [7:0] amp_code, zc_code;
    logic       cal_done;

    // Transistor transients in ngspice are noiseless, so seven samples decide
    // each bit there, against 1023 in the product.
    calibration #(
        .SAMPLES       (7),
        .SETTLE_CYCLES (32),
        .WAIT_CYCLES   (8)
    ) sequencer (
        .clk        (din[9]),
        .rst_n      (din[8]),
        .amp        (din[7]),
        .zc         (din[6]),
        .thr_offset (din[5:0]),
        .amp_code   (amp_code),
        .zc_code    (zc_code),
        .cal_done   (cal_done)
    );

    assign dout = {cal_done, amp_code, zc_code};

endmodule
