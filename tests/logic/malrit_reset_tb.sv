// Malrit logic reset test

`timescale 1ns/1ps

module malrit_reset_tb;

    localparam realtime PERIOD = 5.0;

    logic       clk = 1'b0;
    logic       rail_good = 1'b0;
    logic       start = 1'b0;
    logic       stop = 1'b0;
    logic       fired, stopped, bit0, bit0_n, ring_level;
    logic       arm, ready, valid, latch_en, over_d;
    logic [8:0] code_hi;
    logic [7:0] trim = 8'd147;
    logic [18:0] sel;

    int  edges_up = 0;
    bit  checking = 1'b0;
    int  samples = 0;
    int  unknowns = 0;
    int  releases = 0;
    int  results = 0;

    always #(PERIOD / 2) clk = ~clk;

    malrit_logic dut (
        .clk       (clk),
        .rail_good (rail_good),
        .fired     (fired),
        .stopped   (stopped),
        .bit0_n    (bit0_n),
        .ring_level(ring_level),
        .trim      (trim),
        .arm       (arm),
        .ready     (ready),
        .valid     (valid),
        .latch_en  (latch_en),
        .over_d    (over_d),
        .code_hi   (code_hi),
        .sel       (sel)
    );

    malrit_analog_model analog (
        .arm       (arm),
        .start     (start),
        .stop      (stop),
        .fired     (fired),
        .stopped   (stopped),
        .bit0      (bit0),
        .bit0_n    (bit0_n),
        .ring_level(ring_level)
    );

    // Start checking two clocks after the synchroniser releases
    always @(posedge clk) begin
        if (rail_good === 1'b1) begin
            edges_up++;
            if (edges_up == 2)
                releases++;
            if (edges_up == 4)
                checking = 1'b1;
        end else begin
            edges_up = 0;
        end
    end

    // Count unknown outputs at every clock edge and every output change
    always @(clk, arm, ready, valid, latch_en, over_d, code_hi, sel) begin
        if (checking) begin
            samples++;
            // Reduce with XOR, because Icarus's $isunknown is wrong on a concatenation
            if ((^{arm, ready, valid, latch_en, over_d, code_hi, sel}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN %0.3f ns: arm %b ready %b valid %b latch_en %b over_d %b code_hi %b sel %b",
                             $realtime, arm, ready, valid, latch_en, over_d, code_hi, sel);
            end
        end
    end

    always @(posedge valid) results++;

    // Start a conversion once ready
    task automatic convert(input int passes, input realtime loop_ns, input bit with_stop,
                           input bit stands = 1'b0);
        wait (ready === 1'b1);
        @(posedge clk);
        #1.3;
        analog.passes = passes;
        analog.loop_ns = loop_ns;
        analog.tap_ns = loop_ns / 4;
        analog.stands = stands;
        start = 1'b1;
        #0.6;
        stop = with_stop;
        #0.5;
        start = 1'b0;
        stop = 1'b0;
        fork
            @(posedge valid);
            #(passes * loop_ns + 400.0);
        join_any
        disable fork;
    endtask

    initial begin
        $display("rail down at power-up");
        #31.3;
        rail_good = 1'b1;

        $display("conversions");
        convert(5, 4.0, 1'b1);
        convert(30, 6.5, 1'b1);
        convert(1, 4.0, 1'b0, 1'b1);
        convert(200, 3.0, 1'b1, 1'b1);

        $display("rail drop during a conversion");
        wait (ready === 1'b1);
        analog.passes = 400;
        analog.loop_ns = 3.0;
        analog.stands = 1'b0;
        #2.2;
        start = 1'b1;
        #1.0;
        start = 1'b0;
        #60.0;
        rail_good = 1'b0;
        #43.9;
        rail_good = 1'b1;
        convert(9, 3.0, 1'b1);
        #50.0;

        $display("releases: %0d", releases);
        $display("results: %0d", results);
        $display("samples: %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // Stop a hung run
    initial begin
        #100us;
        $display("FAIL timeout");
        $finish;
    end

endmodule
