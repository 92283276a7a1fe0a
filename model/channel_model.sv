// =============================================================================
// channel_model.sv
// Real-number model of the zero-cross channel
// =============================================================================

`timescale 1ns / 1ps

module channel_model #(
    parameter int SAMPLES = 1023
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] thr_offset,
    output logic       hit_n,
    output logic       cal_done
);

    // ---------------------------------------------------------------- parameters
    // Read from the file named by +params=, one "name value" pair a line, in
    // volts, nanoseconds and MIP, with # comment lines. The model bench writes them from block
    // simulations at the corner being run.
    real step_ns;
    real gain_v, peaking_ns, onset_ns, compression, residue, residue_ns;
    real base_shaper_v, base_diff_v;
    real diff_gain, diff_ns, diff_pole_ns;
    real amp_bot_v, amp_lsb_v, zc_bot_v, zc_lsb_v;
    real amp_trip_v, zc_trip_v;
    real rise_slope[6], rise_delay[6], fall_slope[6], fall_delay[6];
    real zc_to_hit_ns, amp_to_rca_ns, amp_to_arm_ns, zclong_ns, holdoff_ns;
    real parallel_noise, series_noise, diff_noise, noise_scale;

    localparam int SLOPES     = 6;
    localparam int PARAMETERS = 27 + 4 * SLOPES;

    // A number as one word. Verilator's $sscanf takes "1.2.3" as 1.2, so the
    // characters are checked first.
    function automatic bit number(input string word, output real value);
        int dots, exponents;
        value = 0.0;
        if (word == "") return 1'b0;
        dots = 0;
        exponents = 0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] == ".") dots += 1;
            else if (word[i] == "e" || word[i] == "E") exponents += 1;
            else if (!(word[i] inside {["0":"9"], "+", "-"})) return 1'b0;
        end
        if (dots > 1 || exponents > 1) return 1'b0;
        return $sscanf(word, "%f", value) == 1;
    endfunction

    // A "name value" line with nothing after the value.
    function automatic bit number_line(input string text, output string name, output real value);
        string word, rest;
        name = "";
        word = "";
        rest = "";
        value = 0.0;
        void'($sscanf(text, "%s %s %s", name, word, rest));
        if (name == "" || rest != "") return 1'b0;
        return number(word, value);
    endfunction

    task automatic read_parameters(input string path);
        int    fd, line;
        string text, name;
        real   value;
        bit    seen[string];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open model parameters %s", path);
        line = 0;
        while ($fgets(text, fd) != 0) begin
            line += 1;
            if (text.len() < 2 || text[0] == "#") continue;
            if (!number_line(text, name, value)) $fatal(1, "%s: line %0d unparsed", path, line);
            seen[name] = 1'b1;
            case (name)
                "step_ns":        step_ns        = value;
                "gain_v":         gain_v         = value;
                "peaking_ns":     peaking_ns     = value;
                "onset_ns":       onset_ns       = value;
                "compression":    compression    = value;
                "residue":        residue        = value;
                "residue_ns":     residue_ns     = value;
                "base_shaper_v":  base_shaper_v  = value;
                "base_diff_v":    base_diff_v    = value;
                "diff_gain":      diff_gain      = value;
                "diff_ns":        diff_ns        = value;
                "diff_pole_ns":   diff_pole_ns   = value;
                "amp_bot_v":      amp_bot_v      = value;
                "amp_lsb_v":      amp_lsb_v      = value;
                "zc_bot_v":       zc_bot_v       = value;
                "zc_lsb_v":       zc_lsb_v       = value;
                "amp_trip_v":     amp_trip_v     = value;
                "zc_trip_v":      zc_trip_v      = value;
                "zc_to_hit_ns":   zc_to_hit_ns   = value;
                "amp_to_rca_ns":  amp_to_rca_ns  = value;
                "amp_to_arm_ns":  amp_to_arm_ns  = value;
                "zclong_ns":      zclong_ns      = value;
                "holdoff_ns":     holdoff_ns     = value;
                "parallel_noise": parallel_noise = value;
                "series_noise":   series_noise   = value;
                "diff_noise":     diff_noise     = value;
                "noise_scale":    noise_scale    = value;
                "rise_slope_0":   rise_slope[0]  = value;
                "rise_slope_1":   rise_slope[1]  = value;
                "rise_slope_2":   rise_slope[2]  = value;
                "rise_slope_3":   rise_slope[3]  = value;
                "rise_slope_4":   rise_slope[4]  = value;
                "rise_slope_5":   rise_slope[5]  = value;
                "rise_delay_0":   rise_delay[0]  = value;
                "rise_delay_1":   rise_delay[1]  = value;
                "rise_delay_2":   rise_delay[2]  = value;
                "rise_delay_3":   rise_delay[3]  = value;
                "rise_delay_4":   rise_delay[4]  = value;
                "rise_delay_5":   rise_delay[5]  = value;
                "fall_slope_0":   fall_slope[0]  = value;
                "fall_slope_1":   fall_slope[1]  = value;
                "fall_slope_2":   fall_slope[2]  = value;
                "fall_slope_3":   fall_slope[3]  = value;
                "fall_slope_4":   fall_slope[4]  = value;
                "fall_slope_5":   fall_slope[5]  = value;
                "fall_delay_0":   fall_delay[0]  = value;
                "fall_delay_1":   fall_delay[1]  = value;
                "fall_delay_2":   fall_delay[2]  = value;
                "fall_delay_3":   fall_delay[3]  = value;
                "fall_delay_4":   fall_delay[4]  = value;
                "fall_delay_5":   fall_delay[5]  = value;
                default: $fatal(1, "%s: unknown parameter %s", path, name);
            endcase
        end
        $fclose(fd);
        if (seen.num() != PARAMETERS)
            $fatal(1, "%s: %0d parameters, expected %0d", path, seen.num(), PARAMETERS);
    endtask

    // ---------------------------------------------------------------- noise source
    int unsigned seed;

    function automatic real uniform();
        return ($itor($urandom) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // ---------------------------------------------------------------- discriminator delay
    // Delay against the input slope at the crossing, interpolated in the
    // logarithm of the slope and held at the ends of the table.
    function automatic real delay_for(input real slope_v_per_ns, input bit rising);
        real slopes[SLOPES], delays[SLOPES];
        real slope, x, frac;
        int  index;

        slopes = rising ? rise_slope : fall_slope;
        delays = rising ? rise_delay : fall_delay;
        slope = $log10((slope_v_per_ns > 0.0 ? slope_v_per_ns : -slope_v_per_ns) * 1e9);
        if (slope <= $log10(slopes[0])) return delays[0];
        if (slope >= $log10(slopes[SLOPES-1])) return delays[SLOPES-1];
        index = 0;
        while (slope > $log10(slopes[index+1])) index += 1;
        x    = $log10(slopes[index]);
        frac = (slope - x) / ($log10(slopes[index+1]) - x);
        return delays[index] + frac * (delays[index+1] - delays[index]);
    endfunction

    // One step of a discriminator. A crossing of level through zero between
    // the last step and now schedules an edge; the output takes it once its
    // time has passed, and the function then returns 1 if the output moved.
    function automatic bit discriminate(input real level, input real now, inout real previous,
                                        inout bit state, inout bit pending,
                                        inout real edge_at, inout bit edge_to);
        bit moved;
        if ((level > 0.0) != (previous > 0.0)) begin
            edge_at = now - step_ns * level / (level - previous)
                    + delay_for((level - previous) / step_ns, level > 0.0);
            edge_to = level > 0.0;
            pending = 1'b1;
        end
        previous = level;
        moved = 1'b0;
        if (pending && edge_at <= now) begin
            pending = 1'b0;
            moved = edge_to != state;
            state = edge_to;
        end
        return moved;
    endfunction

    // ---------------------------------------------------------------- charge input
    // The bench calls inject() at the arrival time. Charges wait here until
    // the next step, which places each exactly at its own arrival time.
    localparam int QUEUE = 16;
    real arrival_ns[QUEUE], arrival_mip[QUEUE];
    int  arrivals;

    task automatic inject(input real charge_mip);
        if (arrivals == QUEUE) $fatal(1, "more than %0d charges in one model step", QUEUE);
        if (log_fd != 0)
            $fdisplay(log_fd, "charge %.4f %.6f %.6f %.6f", $realtime, charge_mip,
                      shaper_v - base_shaper_v, peak_since);
        peak_since = 0.0;
        arrival_ns[arrivals]  = $realtime;
        arrival_mip[arrivals] = charge_mip;
        arrivals += 1;
    endtask

    // ---------------------------------------------------------------- front end
    // CSA, pole-zero network and CR-RC shaper as four equal real poles from
    // one charge impulse: stage k holds q (t/tau)^(k-1)/(k-1)! exp(-t/tau), so
    // the last peaks at 3 tau. Compression pulls the last stage in by its
    // cube, and the pole-zero residue is a slow tail fed from the first.
    real tau_ns, decay, ratio, stage[4], series[4], tail, tail_decay;
    real peak_scale;

    // Differentiator: CR of time constant diff_ns, gain -diff_gain, then the
    // pole of its amplifier.
    real cr_state, diff_out, diff_decay, pole_decay;

    real shaper_v, diff_v, shaper_prev_in, peak_since;
    real amp_thr_v, zc_thr_v;

    // ---------------------------------------------------------------- discriminators
    // Each output edge is scheduled at the interpolated crossing plus the
    // delay for its slope. A crossing while an edge is pending replaces it,
    // as a real comparator swallows a short glitch. Lint does not count the
    // inout arguments of discriminate() as uses, so its warning is off here.
    /* verilator lint_off UNUSEDSIGNAL */
    real amp_in_prev, zc_in_prev;
    bit  amp_edge_to, zc_edge_to;
    bit  amp_pending, zc_pending;
    /* verilator lint_on UNUSEDSIGNAL */
    bit  amp_state, zc_state;
    real amp_edge_at, zc_edge_at;

    // comparator outputs, gate state and their edge times
    logic amp, zc, arm;
    real  amp_rise_at, amp_fall_at, zc_low_since, cal_done_at;
    real  hit_at;
    bit   held;
    int   hits;

    logic [7:0] amp_code, zc_code;

    // ---------------------------------------------------------------- sequencer
    calibration #(
        .SAMPLES (SAMPLES)
    ) sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .amp        (amp),
        .zc         (zc),
        .thr_offset (thr_offset),
        .amp_code   (amp_code),
        .zc_code    (zc_code),
        .cal_done   (cal_done)
    );

    always @(posedge cal_done) cal_done_at <= $realtime;

    // ---------------------------------------------------------------- set-up
    string parameter_file, log_file;
    real   noise_until_ns;
    int    log_fd;

    initial begin
        if (!$value$plusargs("params=%s", parameter_file))
            $fatal(1, "no +params=FILE for the channel model");
        noise_scale = 1.0;
        read_parameters(parameter_file);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        log_fd = 0;
        if ($value$plusargs("events=%s", log_file)) begin
            log_fd = $fopen(log_file, "w");
            if (log_fd == 0) $fatal(1, "cannot write %s", log_file);
        end
        void'($urandom(seed));

        tau_ns     = peaking_ns / 3.0;
        decay      = $exp(-step_ns / tau_ns);
        ratio      = step_ns / tau_ns;
        tail_decay = $exp(-step_ns / residue_ns);
        diff_decay = $exp(-step_ns / diff_ns);
        pole_decay = $exp(-step_ns / diff_pole_ns);
        peak_scale = gain_v / (4.5 * $exp(-3.0));

        foreach (stage[k]) stage[k] = 0.0;
        foreach (series[k]) series[k] = 0.0;
        tail = 0.0;
        cr_state = 0.0;
        diff_out = 0.0;
        shaper_prev_in = 0.0;
        peak_since = 0.0;
        shaper_v = base_shaper_v;
        if (!$value$plusargs("noise_until_ns=%f", noise_until_ns)) noise_until_ns = 1e18;
        arrivals = 0;

        amp = 1'b0;
        amp_state = 1'b0;
        zc_state = 1'b1;
        amp_pending = 1'b0;
        zc_pending = 1'b0;
        amp_rise_at = -1e9;
        amp_fall_at = -1e9;
        zc_low_since = -1e9;
        cal_done_at = 1e18;
        held = 1'b0;
        hits = 0;
        hit_n = 1'b1;
        amp_in_prev = -1.0;
        zc_in_prev = 1.0;
    end

    // Advances a chain of equal poles by one step, exactly for no input.
    function automatic void advance(inout real chain[4]);
        real next[4];
        next[0] = decay * chain[0];
        next[1] = decay * (chain[1] + ratio * chain[0]);
        next[2] = decay * (chain[2] + ratio * chain[1] + ratio * ratio / 2.0 * chain[0]);
        next[3] = decay * (chain[3] + ratio * chain[2] + ratio * ratio / 2.0 * chain[1]
                           + ratio * ratio * ratio / 6.0 * chain[0]);
        chain = next;
    endfunction

    // Adds an impulse that arrived elapsed_ns before the end of the step.
    function automatic void impulse(inout real chain[4], input real charge, input real elapsed_ns);
        real x, fall;
        x    = elapsed_ns / tau_ns;
        fall = charge * $exp(-x);
        chain[0] += fall;
        chain[1] += fall * x;
        chain[2] += fall * x * x / 2.0;
        chain[3] += fall * x * x * x / 6.0;
    endfunction

    // ---------------------------------------------------------------- time step
    real now, elapsed, noise_step, shaper_in, cr_in, cr_next;
    int  waiting;
    bit  amp_now, rca, amps, cald, zclong, zc_armed;

    initial begin
        #0;
        forever begin
            #(step_ns);
            now = $realtime;
            if (now > noise_until_ns) noise_scale = 0.0;

            // front end
            advance(stage);
            advance(series);
            tail = tail * tail_decay + residue * ratio * stage[0];
            waiting = 0;
            for (int i = 0; i < arrivals; i++) begin
                elapsed = now - arrival_ns[i] - onset_ns;
                if (elapsed < 0.0) begin
                    arrival_ns[waiting]  = arrival_ns[i];
                    arrival_mip[waiting] = arrival_mip[i];
                    waiting += 1;
                end else begin
                    impulse(stage, arrival_mip[i], elapsed);
                end
            end
            arrivals = waiting;
            if (noise_scale > 0.0) begin
                noise_step = noise_scale * $sqrt(step_ns);
                stage[0]  += noise_step * parallel_noise * gaussian();
                series[0] += noise_step * series_noise * gaussian();
            end
            stage[3] -= compression * stage[3] * stage[3] * stage[3] * step_ns;

            shaper_in = peak_scale * (stage[3] + tail + series[2] - series[3]);
            shaper_v  = base_shaper_v + shaper_in;
            if (shaper_in > peak_since) peak_since = shaper_in;

            // differentiator
            cr_in    = 0.5 * (shaper_in + shaper_prev_in);
            cr_next  = cr_state * diff_decay + (1.0 - diff_decay) * cr_in;
            diff_out = diff_out * pole_decay
                     + (1.0 - pole_decay) * (-diff_gain * (cr_in - 0.5 * (cr_state + cr_next)));
            cr_state = cr_next;
            if (noise_scale > 0.0)
                diff_out += noise_scale * diff_noise * $sqrt(step_ns) * gaussian();
            shaper_prev_in = shaper_in;
            diff_v = base_diff_v + diff_out;

            // thresholds from the codes
            amp_thr_v = amp_bot_v + amp_lsb_v * $itor(amp_code) + amp_trip_v;
            zc_thr_v  = zc_bot_v + zc_lsb_v * $itor(zc_code) + zc_trip_v;

            // amplitude discriminator
            if (discriminate(shaper_v - amp_thr_v, now, amp_in_prev, amp_state, amp_pending,
                             amp_edge_at, amp_edge_to)) begin
                if (amp_state) amp_rise_at = amp_edge_at;
                else amp_fall_at = amp_edge_at;
                if (log_fd != 0 && cal_done)
                    $fdisplay(log_fd, "%s %.4f", amp_state ? "amp_rise" : "amp_fall", amp_edge_at);
            end

            // zero-cross discriminator
            void'(discriminate(diff_v - zc_thr_v, now, zc_in_prev, zc_state, zc_pending,
                               zc_edge_at, zc_edge_to));

            // hit gate
            amp_now = amp_state;
            rca     = (amp_rise_at > amp_fall_at) ? (now - amp_rise_at >= amp_to_rca_ns)
                                                  : (now - amp_fall_at < amp_to_rca_ns);
            amps    = amp_now || rca;
            cald    = cal_done && (now - cal_done_at >= holdoff_ns);
            arm     = !cal_done || (amps && (!amp_now || now - amp_rise_at >= amp_to_arm_ns));
            zc_armed = zc_state && arm;

            if (!zc_armed && zc) zc_low_since = now;
            zclong = !zc_armed && (now - zc_low_since >= zclong_ns);

            if (zc_armed && !zc && rca && cald && !zclong && !held) begin
                held   = 1'b1;
                hit_at = (zc_edge_at > now - step_ns ? zc_edge_at : now) + zc_to_hit_ns;
                hits  += 1;
                if (log_fd != 0) $fdisplay(log_fd, "hit %.4f", hit_at);
            end
            if (!amps || !cald || zclong) held = 1'b0;

            amp = amp_now;
            zc  = zc_armed;
            hit_n = !(amps && held && cal_done);
        end
    end

endmodule
