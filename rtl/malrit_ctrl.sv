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
    output logic arm,
    output logic ready,
    output logic valid,
    output logic latch_en,
    output logic over_d,
    output logic trim_load
);

    // State codes carry arm, ready and latch_en as their top bits, so that
    // these outputs come straight from flip-flops and never glitch. The
    // ring clear, the pulse latch disarm and the output latch all act on
    // them asynchronously. The clear states step in Gray order.
    typedef enum logic [4:0] {
        OFF    = 5'b000_00,
        ARMED  = 5'b110_00,
        RUN    = 5'b100_00,
        LATCH  = 5'b101_00,
        DONE   = 5'b100_01,
        CLEAR1 = 5'b000_01,
        CLEAR2 = 5'b000_11,
        CLEAR3 = 5'b000_10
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

    // Synchronise the release of reset
    always_ff @(posedge clk or negedge rail_good) begin
        if (!rail_good)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // Synchronise the start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fired_sync <= 2'b00;
        else
            fired_sync <= {fired_sync[0], fired};
    end

    assign fired_seen = fired_sync[1];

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
            case (state)
                OFF:     state <= CLEAR2;
                ARMED:   if (fired_seen) state <= RUN;
                RUN:     if (idle || full_sync[1]) state <= LATCH;
                LATCH:   state <= DONE;
                DONE:    state <= CLEAR1;
                CLEAR1:  state <= CLEAR2;
                CLEAR2:  state <= CLEAR3;
                CLEAR3:  state <= ARMED;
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
        else if (state == ARMED && fired_seen)
            valid <= 1'b0;
    end

    assign arm      = state[4];
    assign ready    = state[3];
    assign latch_en = state[2];

    // Flag a missing stop, a saturated count, or a ring left out of its
    // rest state (a stop after the loop filled, or a stretching pulse)
    assign over_d = !stopped || full || level_sync[1];

    // Load the trim in OFF and CLEAR1 only. The trim latch closes on the
    // edge that leaves either state, so the ring is cleared for the two
    // clocks of CLEAR2 and CLEAR3 after the new code reaches the core. The
    // decode may glitch after a clock edge, but the clock gate samples it
    // only while clk is low.
    assign trim_load = (state == OFF) || (state == CLEAR1);

endmodule
