// =============================================================================
// calibration.sv
// Threshold DAC calibration sequencer
// =============================================================================

module calibration #(
    parameter int SAMPLES       = 1023,
    parameter int SETTLE_CYCLES = 16384,  // 327.68 us at 50 MHz: twice the slowest CSA power-up (166 us, ff_hot, supply-ramp record)
    parameter int WAIT_CYCLES   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       amp,
    input  logic       zc,
    input  logic [5:0] thr_offset,
    output logic [7:0] amp_code,
    output logic [7:0] zc_code,
    output logic       cal_done
);

    // ---------------------------------------------------------------- sizes
    localparam int LONGEST     = (SETTLE_CYCLES > SAMPLES)
                               ? ((SETTLE_CYCLES > WAIT_CYCLES) ? SETTLE_CYCLES : WAIT_CYCLES)
                               : ((SAMPLES > WAIT_CYCLES) ? SAMPLES : WAIT_CYCLES);
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
    localparam int VOTE_WIDTH  = $clog2(SAMPLES + 1);

    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] WAIT_LAST   = COUNT_WIDTH'(WAIT_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SAMPLE_LAST = COUNT_WIDTH'(SAMPLES - 1);
    localparam logic [VOTE_WIDTH-1:0]  HALF        = VOTE_WIDTH'(SAMPLES / 2);

    localparam logic [7:0] MID_SCALE = 8'd128;

    typedef enum logic [2:0] {
        SETTLE,
        WAIT,
        SAMPLE,
        APPLY,
        DONE
    } state_t;

    // ---------------------------------------------------------------- synchronisers
    // The comparator outputs are asynchronous to clk. zc rests high, so its
    // chain comes out of reset high to avoid a false first sample.
    logic amp_meta, amp_sync;
    logic zc_meta, zc_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            amp_meta <= 1'b0;
            amp_sync <= 1'b0;
            zc_meta  <= 1'b1;
            zc_sync  <= 1'b1;
        end else begin
            amp_meta <= amp;
            amp_sync <= amp_meta;
            zc_meta  <= zc;
            zc_sync  <= zc_meta;
        end
    end

    // ---------------------------------------------------------------- votes
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [7:0]             trial_bit;
    logic [VOTE_WIDTH-1:0]  amp_votes, zc_votes;

    logic [VOTE_WIDTH-1:0] amp_votes_next, zc_votes_next;
    logic                  amp_keep, zc_keep;
    logic [7:0]            amp_found, zc_found;

    assign amp_votes_next = amp_votes + VOTE_WIDTH'(amp_sync);
    assign zc_votes_next  = zc_votes + VOTE_WIDTH'(zc_sync);
    assign amp_keep       = amp_votes_next > HALF;
    assign zc_keep        = zc_votes_next > HALF;
    assign amp_found      = amp_keep ? amp_code : (amp_code & ~trial_bit);
    assign zc_found       = zc_keep ? zc_code : (zc_code & ~trial_bit);

    // ---------------------------------------------------------------- apply
    logic [8:0] amp_sum;
    logic       amp_saturated, zc_saturated, at_end, passed;

    assign amp_sum       = {1'b0, amp_code} + {3'b000, thr_offset};
    assign amp_saturated = amp_sum[8];
    assign zc_saturated  = (zc_code == 8'd0);
    assign at_end        = (amp_code == 8'd0) || (amp_code == 8'd255)
                        || (zc_code == 8'd0) || (zc_code == 8'd255);
    assign passed        = !at_end && !amp_saturated && !zc_saturated;

    // ---------------------------------------------------------------- sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            count     <= '0;
            trial_bit <= 8'h80;
            amp_votes <= '0;
            zc_votes  <= '0;
            amp_code  <= MID_SCALE;
            zc_code   <= MID_SCALE;
            cal_done  <= 1'b0;
        end else begin
            unique case (state)
                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        count <= '0;
                        state <= WAIT;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                WAIT: begin
                    if (count == WAIT_LAST) begin
                        count     <= '0;
                        amp_votes <= '0;
                        zc_votes  <= '0;
                        state     <= SAMPLE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SAMPLE: begin
                    amp_votes <= amp_votes_next;
                    zc_votes  <= zc_votes_next;
                    if (count == SAMPLE_LAST) begin
                        count <= '0;
                        if (trial_bit[0]) begin
                            amp_code <= amp_found;
                            zc_code  <= zc_found;
                            state    <= APPLY;
                        end else begin
                            amp_code  <= amp_found | (trial_bit >> 1);
                            zc_code   <= zc_found | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                            state     <= WAIT;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Saturated results still load, but cal_done stays low so the
                // channel never reports hits on a failed calibration.
                APPLY: begin
                    amp_code <= amp_saturated ? 8'd255 : amp_sum[7:0];
                    zc_code  <= zc_saturated ? 8'd0 : (zc_code - 8'd1);
                    cal_done <= passed;
                    state    <= DONE;
                end

                DONE: begin
                end

                default: state <= SETTLE;
            endcase
        end
    end

endmodule
