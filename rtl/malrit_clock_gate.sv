// Malrit sampling clock gate

`timescale 1ns/1ps

module malrit_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef MALRIT_STDCELL
    // Use the kit's gate so that timing sees an integrated clock gate
    sg13g2_slgcp_1 icg (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(enable),
        .SCE (1'b0)
    );
`else
    logic enable_held;

    // Hold the enable while the clock is high
    always_latch begin
        if (!clk)
            enable_held = enable;
    end

    assign gated_clk = clk & enable_held;
`endif

endmodule
