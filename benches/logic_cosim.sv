// Malrit logic co-simulation top

`timescale 1ns/1ps

module malrit_logic_cosim (
    input  wire        clk,
    input  wire        rail_good,
    input  wire        fired,
    input  wire        stopped,
    input  wire        bit0_n,
    input  wire        ring_level,
    input  wire [7:0]  trim,
    output wire        arm,
    output wire        ready,
    output wire        valid,
    output wire        latch_en,
    output wire        over_d,
    output wire [8:0]  code_hi,
    output wire [18:0] sel
);

    wire [13:0] inputs;

    // Pass the inputs on 1 ps late. ngspice sets them before the logic's
    // processes start, so without the delay the first reset edges are lost
    // and the RTL counter stays unknown until its first reset.
    assign #0.001 inputs = {clk, rail_good, fired, stopped, bit0_n, ring_level, trim};

    malrit_logic core (
        .clk       (inputs[13]),
        .rail_good (inputs[12]),
        .fired     (inputs[11]),
        .stopped   (inputs[10]),
        .bit0_n    (inputs[9]),
        .ring_level(inputs[8]),
        .trim      (inputs[7:0]),
        .arm       (arm),
        .ready     (ready),
        .valid     (valid),
        .latch_en  (latch_en),
        .over_d    (over_d),
        .code_hi   (code_hi),
        .sel       (sel)
    );

endmodule
