// Malrit logic testbench

`timescale 1ns/1ps

module malrit_logic_tb;

    localparam realtime PERIOD = 5.0;
    localparam realtime SLACK = 0.01;

    logic       clk = 1'b0;
    logic       rail_good = 1'b0;
    logic       start = 1'b0;
    logic       stop = 1'b0;
    logic       fired, stopped, bit0, bit0_n, ring_level;
    logic       arm, ready, valid, latch_en, over_d;
    logic [8:0] code_hi;
    logic [7:0] trim = 8'd147;
    logic [18:0] sel;

    logic [9:0] code_held;
    logic       over_held;

    int failures = 0;
    int checks = 0;
    int conversions = 0;

    realtime arm_rise = -1.0, arm_fall = -1.0;
    realtime latch_rise = -1.0, latch_fall = -1.0;
    realtime fired_rise = -1.0, ready_fall = -1.0;
    realtime rail_fall = -1.0, valid_rise = -1.0;
    realtime sel_change = -1.0, trim_write = -1.0;
    int reloads = 0;

    // Trim word at the last four clock edges, newest first
    realtime edge_at[4] = '{-1.0, -1.0, -1.0, -1.0};
    logic [7:0] trim_at[4];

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

    // Model the output latch
    always_latch begin
        if (latch_en)
            {code_held, over_held} = {code_hi, bit0, over_d};
    end

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input realtime value, input realtime target);
        return value > target - SLACK && value < target + SLACK;
    endfunction

    function automatic logic [18:0] decode(input logic [7:0] code);
        logic [18:0] levels;
        levels[3:0] = code[3:0];
        for (int unit = 0; unit < 15; unit++)
            levels[4 + unit] = code[7:4] > unit;
        return levels;
    endfunction

    // Record the edges that the sequence checks need
    always @(posedge arm) arm_rise = $realtime;
    always @(negedge arm) arm_fall = $realtime;
    always @(posedge latch_en) latch_rise = $realtime;
    always @(negedge fired) fired_rise = -1.0;
    always @(posedge fired) fired_rise = $realtime;
    always @(negedge rail_good) rail_fall = $realtime;
    always @(posedge valid) valid_rise = $realtime;

    always @(posedge clk) begin
        for (int i = 3; i > 0; i--) begin
            edge_at[i] = edge_at[i - 1];
            trim_at[i] = trim_at[i - 1];
        end
        edge_at[0] = $realtime;
        trim_at[0] = trim;
    end

    always @(trim) trim_write = $realtime;

    // Check that sel never moves while the ring is armed
    always @(sel) begin
        sel_change = $realtime;
        if (arm === 1'b1)
            check(1'b0, $sformatf("sel changed to %h while armed", sel));
    end

    // Check, once the decode has settled half a clock after an edge, that
    // sel holds only a word that stood on the pins at two edges in a row
    logic [18:0] sel_settled;

    always @(negedge clk) begin
        bit stood;
        if (sel !== sel_settled && !$isunknown(sel)) begin
            stood = 1'b0;
            for (int i = 0; i < 3; i++)
                if (edge_at[i + 1] >= 0.0 && trim_at[i] === trim_at[i + 1] && sel === decode(trim_at[i]))
                    stood = 1'b1;
            check(stood, $sformatf("sel %h is no word that stood at two clock edges", sel));
        end
        sel_settled = sel;
    end

    // Check that the ring is cleared for two clocks after sel moved
    always @(posedge arm)
        check($realtime - sel_change > 2 * PERIOD - SLACK,
              $sformatf("arm rose %0.3f ns after sel changed", $realtime - sel_change));

    // Check that ready rises one clock after arm, only in ARMED, and with
    // the code on the pins whenever they stood still for four clocks
    always @(posedge ready) begin
        #SLACK;
        check(arm === 1'b1 && near(arm_rise, $realtime - SLACK - PERIOD),
              $sformatf("ready rose %0.3f ns after arm", $realtime - SLACK - arm_rise));
        if ($realtime - trim_write > 4 * PERIOD)
            check(sel === decode(trim), $sformatf("ready rose with sel %h, trim %0d", sel, trim));
    end

    always @(ready, latch_en, arm)
        if (ready === 1'b1 && (latch_en !== 1'b0 || arm !== 1'b1))
            check(1'b0, "ready high outside ARMED");

    // Check that ready falls two to three clocks after the start, or
    // within three clocks of a trim write
    always @(negedge ready) begin
        bit started, written;
        ready_fall = $realtime;
        started = fired_rise >= 0.0 && $realtime - fired_rise > 2 * PERIOD - SLACK
                  && $realtime - fired_rise < 3 * PERIOD + SLACK;
        written = trim_write >= 0.0 && $realtime - trim_write < 3 * PERIOD + SLACK;
        if (rail_good === 1'b1) begin
            check(started || written,
                  $sformatf("ready fell %0.3f ns after fired and %0.3f ns after a trim write",
                            $realtime - fired_rise, $realtime - trim_write));
            if (!started)
                reloads++;
        end
    end

    // Check that the latch is open for exactly one clock
    always @(negedge latch_en) begin
        latch_fall = $realtime;
        if (rail_good === 1'b1)
            check(near($realtime - latch_rise, PERIOD),
                  $sformatf("latch_en high for %0.3f ns", $realtime - latch_rise));
    end

    // Check that valid rises as the latch closes
    always @(posedge valid) begin
        #SLACK;
        check(latch_en === 1'b0 && near(latch_fall, $realtime - SLACK),
              "valid rose without the latch closing");
    end

    // Check that valid falls after the next start, with ready or at most
    // two clocks after it in a reload
    always @(negedge valid) begin
        #SLACK;
        if (rail_good === 1'b1)
            check(fired === 1'b1 && ready === 1'b0 && $realtime - SLACK - ready_fall > -SLACK
                  && $realtime - SLACK - ready_fall < 2 * PERIOD + SLACK,
                  "valid fell without a start");
    end

    // Check that the clear follows the latch, or a trim reload, by one
    // clock and lasts three
    always @(negedge arm) begin
        #SLACK;
        if (rail_good === 1'b1)
            check(near(latch_fall, $realtime - SLACK - PERIOD)
                  || near(ready_fall, $realtime - SLACK - 2 * PERIOD)
                  || near(arm_rise, $realtime - SLACK - 3 * PERIOD),
                  $sformatf("arm fell %0.3f ns after the latch closed",
                            $realtime - SLACK - latch_fall));
    end

    always @(posedge arm) begin
        if (arm_fall >= 0.0 && arm_fall > rail_fall + PERIOD)
            check(near($realtime - arm_fall, 3 * PERIOD),
                  $sformatf("arm low for %0.3f ns in CLEAR", $realtime - arm_fall));
    end

    // Check that a low rail holds every output off
    always @(clk) begin
        if (rail_good === 1'b0 && rail_fall >= 0.0 && $realtime > rail_fall + SLACK)
            check(arm === 1'b0 && ready === 1'b0 && valid === 1'b0 && latch_en === 1'b0,
                  "output high while the rail is down");
    end

    // Bring the rail up and check the wake-up
    task automatic power_up(input realtime phase);
        realtime rise;
        @(posedge clk);
        #(phase);
        rail_good = 1'b1;
        rise = $realtime;
        @(posedge ready);
        check($realtime - rise > 5 * PERIOD && $realtime - rise < 6 * PERIOD + SLACK,
              $sformatf("ready %0.3f ns after rail_good", $realtime - rise));
    endtask

    // Write a word in two parts around one trim sampling edge, in the
    // conversion's DONE state or in a reload, and check that the macro arms
    // with the new word. Any mixed word that reaches sel fails the sel check.
    task automatic trim_tear(input logic [7:0] from, input logic [7:0] to, input bit in_reload,
                             input realtime offset);
        if (trim !== from) begin
            trim = from;
            @(posedge ready);
        end
        wait (ready === 1'b1);
        if (in_reload) begin
            // force a reload with a one-bit change, then tear the next word
            trim = from ^ 8'h01;
            @(negedge ready);
            trim = from;
            @(posedge clk);
        end else begin
            fork
                convert(4, 4.0, 1.3, 1'b1, 4, 1'b0);
                @(negedge latch_en);
            join_any
        end
        @(negedge clk);
        #(PERIOD / 2 + offset);
        trim[6:0] = to[6:0];
        @(posedge clk);
        #(PERIOD / 4);
        trim[7] = to[7];
        wait fork;
        disable fork;
        wait (ready === 1'b1);
        #SLACK;
        check(sel === decode(to), $sformatf("sel %h after a torn write from %0d to %0d (offset %0.3f ns)",
                                            sel, from, to, offset));
    endtask

    // Run one conversion and check its code
    task automatic convert(input int passes, input realtime loop_ns, input realtime phase,
                           input bit with_stop, input int expected, input bit expect_over,
                           input bit saturates = 1'b0, input realtime stop_ns = 0.6,
                           input bit stands = 1'b0);
        realtime closed, started;
        int waited;
        waited = 0;
        while (ready !== 1'b1 && waited < 40) begin
            @(posedge clk);
            waited++;
        end
        check(ready === 1'b1, "not ready for a conversion");
        @(posedge clk);
        #(phase);
        analog.passes = passes;
        analog.loop_ns = loop_ns;
        analog.tap_ns = loop_ns / 4;
        analog.stands = stands;
        start = 1'b1;
        started = $realtime;
        fork
            begin
                #1.1;
                start = 1'b0;
            end
            if (with_stop) begin
                #(stop_ns);
                stop = 1'b1;
                #0.5;
                stop = 1'b0;
            end
        join

        fork
            @(posedge valid);
            #(passes * loop_ns + 400.0);
        join_any
        disable fork;
        conversions++;
        if (valid !== 1'b1 || valid_rise < started) begin
            check(1'b0, $sformatf("no valid, %0d passes of %0.2f ns", passes, loop_ns));
            return;
        end
        #SLACK;
        closed = latch_fall;
        if (with_stop)
            check(started + stop_ns < closed,
                  $sformatf("stop at %0.2f ns came after the latch closed", stop_ns));

        if (saturates)
            check(code_held[9:1] == 9'h1ff && over_held === 1'b1,
                  $sformatf("saturated code %0d over %b", code_held, over_held));
        else
            check(code_held == 10'(expected) && over_held === expect_over,
                  $sformatf("code %0d over %b, expected %0d over %b (%0d passes of %0.2f ns, phase %0.2f ns)",
                            code_held, over_held, expected, expect_over, passes, loop_ns, phase));
        if (!saturates && passes > 0)
            check(analog.last_pass_ns < closed,
                  $sformatf("latch closed %0.3f ns before the last pass", analog.last_pass_ns - closed));
    endtask

    // Load a code in the clear after a conversion and check its decode
    task automatic trim_code(input logic [7:0] code, input logic [18:0] levels);
        logic [18:0] previous;
        wait (ready === 1'b1);
        previous = sel;
        #1.7;
        trim = code;
        convert(5, 4.0, 1.3, 1'b1, 5, 1'b0);
        check(sel === previous, $sformatf("trim %0d reached sel before the clear", code));
        @(posedge arm);
        #SLACK;
        check(sel === levels, $sformatf("trim %0d gave sel %b, expected %b", code, sel, levels));
    endtask

    // Loops, clock phases and pass counts of the sweeps
    const realtime loops[3] = '{5.5, 6.0, 6.5};
    const realtime fast[2] = '{2.6, 3.0};
    const realtime phases[6] = '{0.3, 1.1, 1.9, 2.6, 3.4, 4.3};
    const int slow_passes[4] = '{24, 25, 62, 63};
    const int fast_passes[3] = '{17, 100, 101};
    const realtime late_stops[4] = '{4.0, 8.0, 20.0, 35.0};
    const realtime late_loops[4] = '{3.0, 4.0, 6.5, 2.6};
    const int stretched[2] = '{450, 301};
    const realtime write_phases[4] = '{0.2, 1.4, 2.6, 4.9};
    const realtime race_delays[4] = '{0.2, 1.3, 4.0, 9.0};
    const realtime straddles[3] = '{-0.02, 0.0, 0.02};

    initial begin
        $display("power-up");
        #23.0;
        power_up(1.7);

        $display("codes 1 to 8 against the pass count");
        for (int n = 1; n <= 8; n++) begin
            convert(n, 4.0, 1.3, 1'b1, n, 1'b0);
            convert(n, 6.5, 3.9, 1'b1, n, 1'b0);
        end

        $display("stops before fired rises");
        convert(0, 4.0, 1.3, 1'b1, 0, 1'b0, 1'b0, 0.05);
        convert(0, 6.5, 3.1, 1'b1, 0, 1'b0, 1'b0, 0.0);
        convert(1, 4.0, 0.4, 1'b1, 1, 1'b0, 1'b0, 0.15);

        $display("larger codes");
        convert(0, 4.0, 2.2, 1'b1, 0, 1'b0);
        convert(37, 3.0, 0.7, 1'b1, 37, 1'b0);
        convert(200, 4.5, 2.9, 1'b1, 200, 1'b0);
        convert(1021, 3.0, 4.1, 1'b1, 1021, 1'b0);

        $display("trim decode");
        trim_code(8'd0, 19'b000000_000000000_0000);
        trim_code(8'd15, 19'b000000_000000000_1111);
        trim_code(8'd16, 19'b000000_000000001_0000);
        trim_code(8'd255, 19'b111111_111111111_1111);
        trim_code(8'd1, 19'b000000_000000000_0001);
        trim_code(8'd128, 19'b000000_011111111_0000);
        trim_code(8'd240, 19'b111111_111111111_0000);
        trim_code(8'd147, 19'b000000_111111111_0011);

        $display("trim changes while armed, in RUN and in DONE");
        fork
            convert(40, 4.0, 1.3, 1'b1, 40, 1'b0);
            begin
                @(posedge fired);
                #2.0;
                check(ready === 1'b1, "the trim change after the start came after ready fell");
                trim = 8'd255;
                @(negedge ready);
                #30.0;
                trim = 8'd16;
                @(negedge latch_en);
                #1.0;
                check(arm === 1'b1, "the trim change in DONE came after arm fell");
                trim = 8'd0;
                @(negedge arm);
                #(PERIOD / 2);
                check(sel === decode(8'd147), "trim reached sel before the end of CLEAR1");
            end
        join
        @(posedge ready);
        #SLACK;
        check(sel === decode(8'd0), $sformatf("sel %h at ready, expected code 0", sel));

        $display("trim change after the trim latch closes");
        fork
            convert(3, 4.0, 1.3, 1'b1, 3, 1'b0);
            begin
                @(negedge arm);
                #(1.5 * PERIOD);
                trim = 8'd147;
                @(posedge arm);
                #SLACK;
                check(sel === decode(8'd0), "a trim change in CLEAR2 reached sel");
            end
        join
        @(posedge ready);
        #SLACK;
        check(sel === decode(8'd147), "code 147 not loaded before ready");

        $display("trim writes while armed and idle");
        foreach (write_phases[i]) begin : armed_write
            logic [7:0] code;
            int earlier;
            realtime written;
            code = 8'(37 * i + 11);
            wait (ready === 1'b1);
            earlier = reloads;
            #(2 * PERIOD + write_phases[i]);
            trim = code;
            written = $realtime;
            @(negedge ready);
            check($realtime - written < 3 * PERIOD + SLACK,
                  $sformatf("ready fell %0.3f ns after the trim write", $realtime - written));
            @(posedge ready);
            #SLACK;
            check(reloads == earlier + 1 && sel === decode(code),
                  $sformatf("after a write of %0d in ARMED, sel %h and %0d reloads at ready",
                            code, sel, reloads - earlier));
            convert(6, 4.0, 1.3, 1'b1, 6, 1'b0);
        end

        $display("trim writes that straddle a sampling edge");
        foreach (straddles[i]) begin
            trim_tear(8'd127, 8'd128, 1'b0, straddles[i]);
            trim_tear(8'd128, 8'd127, 1'b1, straddles[i]);
        end

        $display("starts racing a trim write");
        foreach (write_phases[i]) begin : racing_start
            logic [7:0] code;
            code = 8'(29 * i + 3);
            wait (ready === 1'b1);
            @(posedge clk);
            #(write_phases[i]);
            trim = code;
            convert(7, 4.0, race_delays[i], 1'b1, 7, 1'b0);
            wait (ready === 1'b1);
            #SLACK;
            check(sel === decode(code), $sformatf("sel %h after a start raced the write of %0d", sel, code));
        end

        $display("bit 1 every 11 to 13 ns at several clock phases");
        foreach (loops[i])
            foreach (phases[j])
                foreach (slow_passes[k])
                    convert(slow_passes[k], loops[i], phases[j], 1'b1, slow_passes[k], 1'b0);

        $display("fast loops");
        foreach (fast[i])
            foreach (phases[j])
                foreach (fast_passes[k])
                    convert(fast_passes[k], fast[i], phases[j], 1'b1, fast_passes[k], 1'b0);

        $display("no stop");
        convert(1, 4.0, 1.2, 1'b0, 1, 1'b1, 1'b0, 0.6, 1'b1);
        check(valid === 1'b1, "valid low after a conversion with no stop");

        $display("stop after the loop has filled, before DONE");
        foreach (late_stops[i])
            convert(1, late_loops[i], phases[i], 1'b1, 1, 1'b1, 1'b0, late_stops[i], 1'b1);
        convert(5, 4.0, 1.3, 1'b1, 5, 1'b0);

        $display("stretching pulse");
        foreach (stretched[i])
            convert(stretched[i], fast[i], phases[i + 2], 1'b1, stretched[i], 1'b1, 1'b0, 0.6, 1'b1);
        convert(37, 3.0, 0.7, 1'b1, 37, 1'b0);

        $display("saturation");
        convert(1100, 2.6, 0.9, 1'b1, 0, 1'b1, 1'b1);

        $display("rail drop during a conversion");
        fork
            convert(300, 3.0, 2.0, 1'b1, 300, 1'b0);
            begin
                @(posedge fired);
                #120.0;
                rail_good = 1'b0;
                #SLACK;
                check(arm === 1'b0 && ready === 1'b0 && valid === 1'b0 && latch_en === 1'b0,
                      "outputs not off at once when the rail fell");
            end
        join_any
        disable fork;
        conversions++;
        #31.0;
        check(arm === 1'b0 && fired === 1'b0 && code_hi === 9'd0, "not in OFF while the rail is down");
        trim = 8'd99;
        power_up(3.1);
        check(sel === decode(8'd99), "trim not loaded in OFF");
        convert(5, 4.0, 1.3, 1'b1, 5, 1'b0);

        $display("conversions: %0d", conversions);
        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #2ms;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
