// Malrit pass counter

`timescale 1ns/1ps

module malrit_count (
    input  logic       bit0_n,
    input  logic       rst_n,
    output logic [8:0] count,
    output logic       full
);

    // Advance on the fall of code bit 0 and stop at all ones. The full flag
    // is registered because a decode of the count can glitch high on the
    // step from 255 to 256, and the control samples it asynchronously.
    always_ff @(posedge bit0_n or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            full  <= 1'b0;
        end else if (!full) begin
            count <= count + 9'd1;
            full  <= (count == 9'h1fe);
        end
    end

endmodule
