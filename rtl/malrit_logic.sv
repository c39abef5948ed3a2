// Malrit logic

`timescale 1ns/1ps

module malrit_logic (
    input  logic        clk,
    input  logic        rail_good,
    input  logic        fired,
    input  logic        stopped,
    input  logic        bit0_n,
    input  logic        ring_level,
    input  logic [7:0]  trim,
    output logic        arm,
    output logic        ready,
    output logic        valid,
    output logic        latch_en,
    output logic        over_d,
    output logic [8:0]  code_hi,
    output logic [18:0] sel
);

    logic       full;
    logic       trim_load;
    logic       trim_clk;
    logic [7:0] trim_held;

    malrit_ctrl ctrl (
        .clk       (clk),
        .rail_good (rail_good),
        .fired     (fired),
        .stopped   (stopped),
        .bit1      (code_hi[0]),
        .full      (full),
        .ring_level(ring_level),
        .arm       (arm),
        .ready     (ready),
        .valid     (valid),
        .latch_en  (latch_en),
        .over_d    (over_d),
        .trim_load (trim_load)
    );

    // Release the counter with the start
    malrit_count count (
        .bit0_n(bit0_n),
        .rst_n (fired),
        .count (code_hi),
        .full  (full)
    );

    // Clock the trim latch in OFF and CLEAR1 only
    malrit_clock_gate trim_gate (
        .clk      (clk),
        .enable   (trim_load),
        .gated_clk(trim_clk)
    );

    // Latch the trim word. These flip-flops have no reset, because OFF
    // loads them on every clock before the first arming.
    always_ff @(posedge trim_clk)
        trim_held <= trim;

    // Decode binary low bits and thermometer high bits
    assign sel[3:0] = trim_held[3:0];

    for (genvar unit = 0; unit < 15; unit++) begin : thermometer
        assign sel[4 + unit] = trim_held[7:4] > 4'(unit);
    end

endmodule
