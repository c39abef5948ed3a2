// Malrit conversion control

`timescale 1ns/1ps

module malrit_ctrl (
    input  logic clk,
    input  logic rail_good,
    input  logic fired,
    input  logic stopped,
    input  logic bit1,
    input  logic full,
    input  logic ring_level,
    input  logic trim_differs,
    output logic arm,
    output logic ready,
    output logic valid,
    output logic latch_en,
    output logic over_d,
    output logic trim_sample,
    output logic trim_load
);

    // State codes carry arm, ready and latch_en as their top bits, so that
    // these outputs come straight from flip-flops and never glitch. The
    // ring clear, the pulse latch disarm and the output latch all act on
    // them asynchronously. The clear states step in Gray order. ARMING
    // holds ready low for one clock after arm rises, while the pulse
    // latch's enables and the ring's clear release settle.
    typedef enum logic [5:0] {
        OFF     = 6'b000_000,
        ARMING  = 6'b100_010,
        ARMED   = 6'b110_000,
        RELOAD1 = 6'b100_011,
        RELOAD2 = 6'b100_111,
        RUN     = 6'b100_000,
        LATCH   = 6'b101_000,
        DONE    = 6'b100_001,
        CLEAR1  = 6'b000_001,
        CLEAR2  = 6'b000_011,
        CLEAR3  = 6'b000_010
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       rst_n;
    logic [1:0] fired_sync;
    logic       fired_seen;
    logic       gated_clk;
    logic [1:0] bit1_sync;
    logic       bit1_last;
    logic [2:0] equal_count;
    logic [1:0] full_sync;
    logic [1:0] level_sync;
    logic       idle;
    logic [1:0] differs_sync;
    logic       differs_seen;

    // Synchronise the release of reset
    always_ff @(posedge clk or negedge rail_good) begin
        if (!rail_good)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // Synchronise the start and the trim comparison. The comparison is
    // asynchronous and may glitch while the host writes, which costs at
    // most one extra clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fired_sync   <= 2'b00;
            differs_sync <= 2'b00;
        end else begin
            fired_sync   <= {fired_sync[0], fired};
            differs_sync <= {differs_sync[0], trim_differs};
        end
    end

    assign fired_seen   = fired_sync[1];
    assign differs_seen = differs_sync[1];

    // Clock the sampling flip-flops in RUN only
    malrit_clock_gate sample_gate (
        .clk      (clk),
        .enable   (state == RUN),
        .gated_clk(gated_clk)
    );

    // Sample counter bit 1, the full flag and the ring level. These
    // flip-flops are reset by arm, because their own clock is stopped
    // outside RUN. The ring level moves on every pass, but the last pass
    // comes at most two loops (13 ns) after bit 1 last moved, and the
    // last gated sample is taken at least 30 ns after that move. LATCH
    // therefore reads a level that was static when sampled. A saturated
    // count ends RUN with the pulse still running, and full then sets
    // over whatever that sample resolves to.
    always_ff @(posedge gated_clk or negedge arm) begin
        if (!arm) begin
            bit1_sync  <= 2'b00;
            bit1_last  <= 1'b0;
            full_sync  <= 2'b00;
            level_sync <= 2'b00;
        end else begin
            bit1_sync  <= {bit1_sync[0], bit1};
            bit1_last  <= bit1_sync[1];
            full_sync  <= {full_sync[0], full};
            level_sync <= {level_sync[0], ring_level};
        end
    end

    // Count equal samples of bit 1. For the first three gated edges the
    // synchroniser and the last sample still hold reset values, which are
    // not samples, so the count starts three below its end and a mismatch
    // returns it to 3. Reaching 7 takes five equal samples in a row.
    always_ff @(posedge gated_clk or negedge arm) begin
        if (!arm)
            equal_count <= 3'd0;
        else if (bit1_sync[1] != bit1_last)
            equal_count <= 3'd3;
        else if (equal_count != 3'd7)
            equal_count <= equal_count + 3'd1;
    end

    assign idle = (equal_count == 3'd7);

    // Step through the conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
        end else begin
            // A trim word that differs from the held one drops ready and
            // is loaded in a new clear, so every start after ready converts
            // at the host's code. The latch stays armed for the two clocks
            // of RELOAD, in which a start that came while ready was still
            // high reaches fired_seen, and that start is converted.
            case (state)
                OFF:     state <= CLEAR2;
                ARMING:  if (differs_seen) state <= RELOAD1;
                         else state <= ARMED;
                ARMED:   if (fired_seen) state <= RUN;
                         else if (differs_seen) state <= RELOAD1;
                RELOAD1: if (fired_seen) state <= RUN;
                         else state <= RELOAD2;
                RELOAD2: if (fired_seen) state <= RUN;
                         else state <= CLEAR1;
                RUN:     if (idle || full_sync[1]) state <= LATCH;
                LATCH:   state <= DONE;
                DONE:    state <= CLEAR1;
                CLEAR1:  state <= CLEAR2;
                CLEAR2:  state <= CLEAR3;
                CLEAR3:  state <= ARMING;
                default: state <= OFF;
            endcase
        end
    end

    // Flag a result from the latch closing to the next start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else if (state == LATCH)
            valid <= 1'b1;
        else if ((state == ARMED || state == RELOAD1 || state == RELOAD2) && fired_seen)
            valid <= 1'b0;
    end

    assign arm      = state[5];
    assign ready    = state[4];
    assign latch_en = state[3];

    // Flag a missing stop, a saturated count, or a ring left out of its
    // rest state (a stop after the loop filled, or a stretching pulse)
    assign over_d = !stopped || full || level_sync[1];

    // Sample the trim pins on the edges that leave LATCH and DONE, or the
    // two RELOAD states, and load a word on the edge that leaves CLEAR1
    // only if both samples agree. The ring is then cleared for the two
    // clocks of CLEAR2 and CLEAR3 after the new code reaches the core. OFF
    // samples and loads on every clock. The decodes may glitch after a
    // clock edge, but the clock gates sample them only while clk is low.
    assign trim_sample = (state == OFF) || (state == LATCH) || (state == DONE)
                         || (state == RELOAD1) || (state == RELOAD2);
    assign trim_load = (state == OFF) || (state == CLEAR1);

endmodule
