// =============================================================================
// logic_tb.sv
// Self-checking calibration bench around the channel model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS    = 20.0;
    // settle, eight bits of wait and 1023 samples, apply, synchronisers
    localparam real CALIBRATION = CLOCK_NS * (16384 + 8 * (8 + 1023) + 8);

    logic       clk, rst_n;
    logic [5:0] thr_offset;
    logic       hit_n, cal_done;

    // hit_n is counted inside the model, where each hit has its exact time
    /* verilator lint_off UNUSEDSIGNAL */
    logic       hit_seen;
    assign hit_seen = hit_n;
    /* verilator lint_on UNUSEDSIGNAL */

    channel_model channel (
        .clk        (clk),
        .rst_n      (rst_n),
        .thr_offset (thr_offset),
        .hit_n      (hit_n),
        .cal_done   (cal_done)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    // ---------------------------------------------------------------- expected codes
    // Both searches end on the highest code whose threshold lies below the
    // signal's baseline, so the comparator still reads the signal above it.
    function automatic int highest_below(input real baseline, input real bottom,
                                         input real lsb, input real trip);
        for (int code = 255; code >= 0; code--)
            if (bottom + lsb * $itor(code) + trip < baseline) return code;
        return 0;
    endfunction

    // A baseline half an LSB above the threshold of code, so noise-free
    // searches end exactly on it.
    function automatic real amp_baseline(input int code);
        return channel.amp_bot_v + channel.amp_lsb_v * ($itor(code) + 0.5) + channel.amp_trip_v;
    endfunction

    function automatic real zc_baseline(input int code);
        return channel.zc_bot_v + channel.zc_lsb_v * ($itor(code) + 0.5) + channel.zc_trip_v;
    endfunction

    // ---------------------------------------------------------------- checks
    int failures, cases;
    real nominal_shaper, nominal_diff;

    task automatic fail(input string name, input string what);
        failures += 1;
        $display("FAIL %s: %s", name, what);
    endtask

    task automatic start(input real shaper_v, input real diff_v, input logic [5:0] offset,
                         input real noise);
        channel.base_shaper_v = shaper_v;
        channel.base_diff_v   = diff_v;
        channel.noise_scale   = noise;
        thr_offset = offset;
        rst_n = 1'b0;
        #(5.0 * CLOCK_NS);
        rst_n = 1'b1;
    endtask

    // One calibration from reset. tolerance_v is the threshold error allowed
    // with noise, 2 mV against the 0.3 to 0.5 mV rms of the model's
    // calibration record; a noise-free search must land exactly.
    task automatic calibrate(input string name, input real shaper_v, input real diff_v,
                             input int offset, input real noise, input real tolerance_v);
        int amp_tolerance, zc_tolerance;
        int amp_found, zc_found, amp_expected, zc_expected, sum, hits_before;
        int amp_error, zc_error;
        bit done_expected;

        amp_tolerance = int'($floor(tolerance_v / channel.amp_lsb_v));
        zc_tolerance  = int'($floor(tolerance_v / channel.zc_lsb_v));
        cases += 1;
        start(shaper_v, diff_v, 6'(offset), noise);
        check_reset(name);
        #(CALIBRATION);

        amp_found = highest_below(shaper_v, channel.amp_bot_v, channel.amp_lsb_v, channel.amp_trip_v);
        zc_found  = highest_below(diff_v, channel.zc_bot_v, channel.zc_lsb_v, channel.zc_trip_v);
        sum = amp_found + offset;
        amp_expected  = sum > 255 ? 255 : sum;
        zc_expected   = zc_found == 0 ? 0 : zc_found - 1;
        done_expected = amp_found != 0 && amp_found != 255 && zc_found != 0 && zc_found != 255
                     && sum <= 255;
        if (noise > 0.0 && (amp_found < amp_tolerance || amp_found > 255 - amp_tolerance
                            || zc_found < zc_tolerance || zc_found > 255 - zc_tolerance))
            $fatal(1, "%s: a noisy case must stay clear of the DAC ends", name);

        if (noise == 0.0 || !done_expected) begin
            if (cal_done !== done_expected)
                fail(name, $sformatf("cal_done %0d, expected %0d", cal_done, done_expected));
        end else if (cal_done !== 1'b1) begin
            fail(name, "cal_done low after a noisy search clear of the ends");
        end
        amp_error = int'(channel.amp_code) - amp_expected;
        zc_error  = int'(channel.zc_code) - zc_expected;
        if (amp_error > amp_tolerance || -amp_error > amp_tolerance)
            fail(name, $sformatf("amp_code %0d, expected %0d", channel.amp_code, amp_expected));
        if (zc_error > zc_tolerance || -zc_error > zc_tolerance)
            fail(name, $sformatf("zc_code %0d, expected %0d", channel.zc_code, zc_expected));

        // One 1 MIP charge: one hit on a calibrated channel, none otherwise.
        hits_before = channel.hits;
        #(1000.0);
        channel.inject(1.0);
        #(1000.0);
        if (noise == 0.0 && channel.hits - hits_before != (cal_done ? 1 : 0))
            fail(name, $sformatf("%0d hits from one 1 MIP charge with cal_done %0d",
                                 channel.hits - hits_before, cal_done));
        if (noise > 0.0 && cal_done && channel.hits - hits_before < 1)
            fail(name, "no hit from a 1 MIP charge");
        if (!cal_done && channel.hits != hits_before)
            fail(name, "a hit without cal_done");
        $display("case %-24s amp_code %3d (%3d)  zc_code %3d (%3d)  cal_done %0d",
                 name, channel.amp_code, amp_expected, channel.zc_code, zc_expected, cal_done);
    endtask

    // Codes at mid-scale and cal_done low while reset is held.
    task automatic check_reset(input string name);
        if (channel.amp_code !== 8'd128 || channel.zc_code !== 8'd128 || cal_done !== 1'b0)
            fail(name, "codes not at mid-scale or cal_done high after reset");
    endtask

    // ---------------------------------------------------------------- cases
    int code, offset, seed;

    initial begin
        failures = 0;
        cases = 0;
        rst_n = 1'b0;
        thr_offset = 6'd24;
        if (!$value$plusargs("seed=%d", seed)) seed = 7;
        #1;
        nominal_shaper = channel.base_shaper_v;
        nominal_diff   = channel.base_diff_v;

        // known baselines: the corner's own, and a code on each side
        calibrate("nominal", nominal_shaper, nominal_diff, 24, 0.0, 0.0);
        calibrate("amp code 17, zc 201", amp_baseline(17), zc_baseline(201), 24, 0.0, 0.0);
        calibrate("amp code 230, zc 3", amp_baseline(230), zc_baseline(3), 10, 0.0, 0.0);

        // trips at the ends of both DACs
        calibrate("amp at code 0", channel.amp_bot_v - 0.01, nominal_diff, 24, 0.0, 0.0);
        calibrate("amp at code 255", channel.amp_bot_v + 0.3, nominal_diff, 0, 0.0, 0.0);
        calibrate("zc at code 0", nominal_shaper, channel.zc_bot_v - 0.01, 24, 0.0, 0.0);
        calibrate("zc at code 255", nominal_shaper, channel.zc_bot_v + 0.2, 24, 0.0, 0.0);

        // threshold offset at both ends, and saturation
        calibrate("thr_offset 0", nominal_shaper, nominal_diff, 0, 0.0, 0.0);
        calibrate("thr_offset 63", nominal_shaper, nominal_diff, 63, 0.0, 0.0);
        calibrate("thr_offset 63 saturates", amp_baseline(200), nominal_diff, 63, 0.0, 0.0);

        // random codes
        void'($urandom(seed));
        repeat (6) begin
            code   = 1 + $urandom % 254;
            offset = $urandom % 64;
            calibrate($sformatf("random %0d, %0d, offset %0d", code, 255 - code, offset),
                      amp_baseline(code), zc_baseline(255 - code), offset, 0.0, 0.0);
        end

        // reset in the middle of the search, then a whole calibration
        cases += 1;
        start(amp_baseline(90), zc_baseline(60), 6'd24, 0.0);
        #(CLOCK_NS * (16384 + 3 * (8 + 1023) + 500));
        if (cal_done !== 1'b0) fail("reset mid-search", "cal_done high during the search");
        rst_n = 1'b0;
        #(3.0 * CLOCK_NS);
        check_reset("reset mid-search");
        rst_n = 1'b1;
        #(CALIBRATION);
        if (channel.amp_code != 90 + 24 || channel.zc_code != 59 || cal_done !== 1'b1)
            fail("reset mid-search", $sformatf("amp_code %0d zc_code %0d cal_done %0d after the second search",
                                               channel.amp_code, channel.zc_code, cal_done));
        $display("case %-24s amp_code %3d (%3d)  zc_code %3d (%3d)  cal_done %0d",
                 "reset mid-search", channel.amp_code, 114, channel.zc_code, 59, cal_done);

        // noisy comparator outputs from the model's own noise
        calibrate("noisy nominal", nominal_shaper, nominal_diff, 24, 1.0, 2e-3);
        calibrate("noisy amp 40 zc 180", amp_baseline(40), zc_baseline(180), 24, 1.0, 2e-3);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
