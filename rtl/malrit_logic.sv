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
    logic       trim_sample;
    logic       trim_load;
    logic       sample_clk;
    logic       trim_clk;
    logic [7:0] trim_first;
    logic [7:0] trim_second;
    logic [7:0] trim_held;
    logic       trim_differs;
    logic       trim_agrees;

    malrit_ctrl ctrl (
        .clk       (clk),
        .rail_good (rail_good),
        .fired     (fired),
        .stopped   (stopped),
        .bit1      (code_hi[0]),
        .full      (full),
        .ring_level(ring_level),
        .trim_differs(trim_differs),
        .arm       (arm),
        .ready     (ready),
        .valid     (valid),
        .latch_en  (latch_en),
        .over_d    (over_d),
        .trim_sample(trim_sample),
        .trim_load (trim_load)
    );

    // Release the counter with the start
    malrit_count count (
        .bit0_n(bit0_n),
        .rst_n (fired),
        .count (code_hi),
        .full  (full)
    );

    // Sample the pins twice in a row, so that a host write straddling
    // a clock edge never loads a mixed word
    malrit_clock_gate sample_gate (
        .clk      (clk),
        .enable   (trim_sample),
        .gated_clk(sample_clk)
    );

    always_ff @(posedge sample_clk) begin
        trim_first  <= trim;
        trim_second <= trim_first;
    end

    assign trim_agrees = (trim_first == trim_second);

    // Load the held word from two equal samples, in OFF and CLEAR1 only
    malrit_clock_gate trim_gate (
        .clk      (clk),
        .enable   (trim_load && trim_agrees),
        .gated_clk(trim_clk)
    );

    // Hold the trim word. These flip-flops have no reset, because OFF
    // loads them before the first arming.
    always_ff @(posedge trim_clk)
        trim_held <= trim_first;

    // Compare the pins with the held word
    assign trim_differs = (trim != trim_held);

    // Decode binary low bits and thermometer high bits
    assign sel[3:0] = trim_held[3:0];

    for (genvar unit = 0; unit < 15; unit++) begin : thermometer
        assign sel[4 + unit] = trim_held[7:4] > 4'(unit);
    end

endmodule
