// =============================================================================
// reset_tb.sv
// Unknown sequencer outputs through reset in Icarus
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // ---------------------------------------------------------------- setup
    localparam int SAMPLES       = 1023;
    localparam int SETTLE_CYCLES = 16384;
    localparam int WAIT_CYCLES   = 8;

    localparam int LANES = 4;
    localparam int WIDTH = 17;
    localparam int SEED  = 20251;

    localparam logic [LANES*6-1:0] OFFSETS = {6'd63, 6'd32, 6'd1, 6'd0};

    localparam int BIT_CYCLES    = WAIT_CYCLES + SAMPLES;
    localparam int DONE_CYCLES   = SETTLE_CYCLES + 8 * BIT_CYCLES + 1;
    localparam int DONE_MARGIN   = 4;
    localparam int POWER_CYCLES  = 64;
    localparam int HOLD_CYCLES   = 5;
    localparam int X_CYCLES      = SETTLE_CYCLES / 2;
    localparam int MIDDLE_CYCLES = SETTLE_CYCLES + 3 * BIT_CYCLES + WAIT_CYCLES + SAMPLES / 2;

    // ---------------------------------------------------------------- sequencers
    // The lanes share clk and rst_n. Each has a different thr_offset and
    // comparator stream.
    logic                   clk;
    logic                   rst_n;
    logic [LANES-1:0]       amp, zc;
    logic [LANES*6-1:0]     thr_offset;
    logic [LANES-1:0][7:0]  amp_code, zc_code;
    logic [LANES-1:0]       cal_done;
    logic [LANES-1:0]       at_done, in_search;

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        calibration #(
            .SAMPLES       (SAMPLES),
            .SETTLE_CYCLES (SETTLE_CYCLES),
            .WAIT_CYCLES   (WAIT_CYCLES)
        ) dut (
            .clk        (clk),
            .rst_n      (rst_n),
            .amp        (amp[lane]),
            .zc         (zc[lane]),
            .thr_offset (thr_offset[lane*6 +: 6]),
            .amp_code   (amp_code[lane]),
            .zc_code    (zc_code[lane]),
            .cal_done   (cal_done[lane])
        );

        assign at_done[lane]   = (dut.state === dut.DONE);
        assign in_search[lane] = (dut.state === dut.WAIT) || (dut.state === dut.SAMPLE);
    end

    initial begin
        clk = 1'b0;
        forever #10 clk = ~clk;
    end

    // ---------------------------------------------------------------- comparators
    // Inputs change at mid-cycle like the asynchronous comparators. They stay
    // X through the power-up reset and the first half of the settle step.
    logic   driven;
    integer seed;

    initial begin
        seed = SEED;
        amp  = 'x;
        zc   = 'x;
        forever begin
            @(negedge clk);
            #3;
            if (driven) begin
                amp = LANES'($random(seed));
                zc  = LANES'($random(seed));
            end else begin
                amp = 'x;
                zc  = 'x;
            end
        end
    end

    // ---------------------------------------------------------------- checks
    // One check is one clock edge, every lane sampled. The figure counts the
    // distinct output bits that were ever X or Z, summed over the lanes.
    logic                   checking;
    integer                 reset_checks;
    integer                 reports;
    logic [LANES*WIDTH-1:0] unknown_seen;

    initial begin
        reset_checks = 0;
        reports      = 0;
        unknown_seen = '0;
        forever begin
            @(clk);
            if (checking !== 1'b1)
                continue;
            reset_checks = reset_checks + 1;
            for (int lane = 0; lane < LANES; lane++) begin
                logic [WIDTH-1:0] sample, unknown;
                sample = {cal_done[lane], zc_code[lane], amp_code[lane]};
                for (int b = 0; b < WIDTH; b++)
                    unknown[b] = (sample[b] !== 1'b0) && (sample[b] !== 1'b1);
                if ((unknown & ~unknown_seen[lane*WIDTH +: WIDTH]) != '0 && reports < 20) begin
                    $display("unknown at %t: lane %0d, cal_done %b, zc_code %b, amp_code %b",
                             $realtime, lane, sample[16], sample[15:8], sample[7:0]);
                    reports = reports + 1;
                end
                unknown_seen[lane*WIDTH +: WIDTH] = unknown_seen[lane*WIDTH +: WIDTH] | unknown;
            end
        end
    end

    // ---------------------------------------------------------------- steps
    integer cycles;

    task automatic release_reset;
        @(negedge clk);
        #3 rst_n = 1'b1;
    endtask

    task automatic assert_reset;
        @(posedge clk);
        #7 rst_n = 1'b0;
        repeat (HOLD_CYCLES) @(posedge clk);
    endtask

    // The search takes a fixed number of cycles whatever the inputs, so a
    // lane late to DONE stops the run before any figure is printed.
    task automatic run_to_done(input integer already, input string label);
        cycles = already;
        while (at_done !== {LANES{1'b1}} && cycles < DONE_CYCLES + DONE_MARGIN) begin
            @(posedge clk);
            #1 cycles = cycles + 1;
        end
        if (at_done !== {LANES{1'b1}})
            $fatal(1, "%s: lanes %b not at DONE after %0d cycles", label, at_done, cycles);
        $display("%s: DONE after %0d cycles, cal_done %b", label, cycles, cal_done);
        for (int lane = 0; lane < LANES; lane++)
            $display("  lane %0d  thr_offset %2d  amp_code %3d  zc_code %3d  cal_done %b",
                     lane, thr_offset[lane*6 +: 6], amp_code[lane], zc_code[lane], cal_done[lane]);
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        checking   = 1'b0;
        driven     = 1'b0;
        rst_n      = 1'b0;
        thr_offset = 'x;

        // Power-up reset
        // Checks start after the first clock edge, which resets every
        // register even if the time-zero fall of rst_n was missed.
        $timeformat(-9, 0, " ns", 0);
        @(posedge clk);
        #1 checking = 1'b1;
        repeat (POWER_CYCLES) @(posedge clk);
        thr_offset = OFFSETS;
        release_reset();

        // First calibration
        repeat (X_CYCLES) @(posedge clk);
        driven = 1'b1;
        run_to_done(X_CYCLES, "power-up");

        // Restart from DONE
        assert_reset();
        release_reset();
        repeat (MIDDLE_CYCLES) @(posedge clk);
        #1;
        if (in_search !== {LANES{1'b1}})
            $fatal(1, "restart: lanes %b not in the search after %0d cycles", in_search, MIDDLE_CYCLES);

        // Reset in mid-search
        assert_reset();
        release_reset();
        run_to_done(0, "mid-search reset");

        repeat (4) @(posedge clk);
        checking = 1'b0;
        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
