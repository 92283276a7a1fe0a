// =============================================================================
// model_tb.sv
// Stimulus and event log around the channel model
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

    localparam real CLOCK_NS = 20.0;
    localparam real RESET_NS = 100.0;

    logic       clk, rst_n;
    logic [5:0] thr_offset;
    logic       hit_n, cal_done;

    channel_model channel (
        .clk        (clk),
        .rst_n      (rst_n),
        .thr_offset (thr_offset),
        .hit_n      (hit_n),
        .cal_done   (cal_done)
    );

    // ---------------------------------------------------------------- clock and reset
    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    int offset_code;

    initial begin
        if (!$value$plusargs("thr_offset=%d", offset_code)) offset_code = 24;
        if (offset_code < 0 || offset_code > 63) $fatal(1, "thr_offset %0d out of range", offset_code);
        thr_offset = 6'(offset_code);
        rst_n = 1'b0;
        #(RESET_NS);
        rst_n = 1'b1;
    end

    // ---------------------------------------------------------------- charges
    // One "time_ns charge_mip" pair a line, in time order.
    string stimulus_file, line, time_text;
    real   stop_ns, at_ns, charge_mip;
    int    fd, count;

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns=");
        count = 0;
        if ($value$plusargs("stimulus=%s", stimulus_file)) begin
            fd = $fopen(stimulus_file, "r");
            if (fd == 0) $fatal(1, "cannot open %s", stimulus_file);
            while ($fgets(line, fd) != 0) begin
                if (!channel.number_line(line, time_text, charge_mip)
                    || !channel.number(time_text, at_ns))
                    $fatal(1, "%s: line %0d unparsed", stimulus_file, count + 1);
                if (at_ns < $realtime) $fatal(1, "%s: line %0d out of time order", stimulus_file, count + 1);
                #(at_ns - $realtime);
                channel.inject(charge_mip);
                count += 1;
            end
            $fclose(fd);
        end
    end

    // ---------------------------------------------------------------- end of run
    initial begin
        #0;
        #(stop_ns);
        $display("charges = %0d", count);
        $display("cal_done = %0d", cal_done);
        $display("cal_done_ns = %.3f", channel.cal_done_at);
        $display("amp_code = %0d", channel.amp_code);
        $display("zc_code = %0d", channel.zc_code);
        $display("hits = %0d", channel.hits);
        $display("hit_n = %0d", hit_n);
        $finish;
    end

endmodule
