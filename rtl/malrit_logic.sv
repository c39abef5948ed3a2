// Malrit logic

`timescale 1ns/1ps

module malrit_logic (
    input  logic       clk,
    input  logic       rail_good,
    input  logic       fired,
    input  logic       stopped,
    input  logic       bit0_n,
    output logic       arm,
    output logic       ready,
    output logic       valid,
    output logic       latch_en,
    output logic       over_d,
    output logic [8:0] code_hi
);

    logic full;

    malrit_ctrl ctrl (
        .clk      (clk),
        .rail_good(rail_good),
        .fired    (fired),
        .stopped  (stopped),
        .bit1     (code_hi[0]),
        .full     (full),
        .arm      (arm),
        .ready    (ready),
        .valid    (valid),
        .latch_en (latch_en),
        .over_d   (over_d)
    );

    // Release the counter with the start
    malrit_count count (
        .bit0_n(bit0_n),
        .rst_n (fired),
        .count (code_hi),
        .full  (full)
    );

endmodule
