// Malrit analog blocks, behavioural

`timescale 1ns/1ps

module malrit_analog_model (
    input  logic arm,
    input  logic start,
    input  logic stop,
    output logic fired,
    output logic stopped,
    output logic bit0,
    output logic bit0_n,
    output logic ring_level
);

    // Ring settings, set by the testbench for each conversion
    int      passes = 1;
    realtime loop_ns = 4.0;
    realtime tap_ns = 1.0;
    // Leave the ring in its other static state after the last pass, as a
    // pulse that fills the loop does
    bit      stands = 1'b0;

    // Latch delay from the start edge to fired
    realtime fired_ns = 0.1;

    realtime last_pass_ns = 0.0;
    int      pass_count = 0;
    int      conversion = 0;
    int      own = 0;
    bit      stop_enabled = 1'b0;

    // Power up unknown until the control disarms the latch
    initial begin
        fired      = 1'bx;
        stopped    = 1'bx;
        bit0       = 1'bx;
        ring_level = 1'bx;
    end

    // Capture the edges while armed, clear on disarm
    always @(posedge start)
        if (arm === 1'b1)
            fired <= #(fired_ns) 1'b1;

    // Enable the stop once it is seen low while armed, and accept it from
    // the start edge on, so a stop before fired rises still ends the pulse
    always @(arm, stop)
        if (arm === 1'b1 && stop === 1'b0)
            stop_enabled = 1'b1;

    always @(posedge stop, posedge fired)
        if (arm === 1'b1 && fired === 1'b1 && stop === 1'b1 && stop_enabled)
            stopped <= 1'b1;

    // Wait on levels, not edges, so that a reset at time zero is not missed
    always begin
        wait (arm === 1'b0);
        fired        <= 1'b0;
        stopped      <= 1'b0;
        stop_enabled = 1'b0;
        @(arm);
    end

    // Hold the TSPC flip-flop in reset and the ring at rest until fired
    always begin
        wait (fired === 1'b0);
        bit0       <= 1'b0;
        ring_level <= 1'b0;
        @(fired);
    end

    assign #0.15 bit0_n = ~bit0;

    // Abandon the passes of a conversion once fired falls
    always @(negedge fired)
        conversion++;

    // Circulate the pulse, one toggle of bit 0 a pass, and pass the level
    // tap half a loop after the counter's tap
    initial begin
        forever begin
            @(posedge fired);
            conversion++;
            own = conversion;
            pass_count = 0;
            #(tap_ns);
            for (int i = 0; i < passes && conversion == own && fired === 1'b1; i++) begin
                bit0 = ~bit0;
                pass_count++;
                last_pass_ns = $realtime;
                if (i < passes - 1 || stands) begin
                    #(loop_ns / 2);
                    if (conversion != own)
                        break;
                    ring_level = 1'b1;
                    if (i == passes - 1)
                        break;
                    #(loop_ns / 8);
                    if (conversion != own)
                        break;
                    ring_level = 1'b0;
                    #(loop_ns * 3 / 8);
                end
            end
        end
    end

endmodule
