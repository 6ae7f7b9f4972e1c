// Self-checking bench of the reciprocal counter
`timescale 1ns / 1ps

module sine_counter_tb;

    localparam real TCLK_NS = 100.0;
    localparam int PERIODS = 64;
    localparam int FULL = 65535;
    localparam int MAX_RISES = 8192;

    logic tclk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic done;
    logic [15:0] count;
    wire sq;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int seed = 7;

    real rise_ns [0:MAX_RISES-1];
    int rises = 0;
    real done_rise_ns;
    int done_rises = 0;
    int rises_at_done;

    sine_source source (.sq(sq));

    sine_counter dut (
        .tclk(tclk),
        .rst_n(rst_n),
        .start(start),
        .sq(sq),
        .done(done),
        .count(count)
    );

    always #(TCLK_NS / 2) tclk = ~tclk;

    // Record every rising edge of sq and of done
    always @(posedge sq) begin
        if (rises < MAX_RISES) rise_ns[rises] = $realtime;
        rises = rises + 1;
    end

    always @(posedge done) begin
        done_rise_ns = $realtime;
        rises_at_done = rises;
        done_rises = done_rises + 1;
    end

    // Flag unknown outputs on every cycle after the reset at time zero
    always @(negedge tclk) begin
        if ($isunknown(done) || $isunknown(count)) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 20)
                $display("FAIL unknown output at %0.1f ns: done=%b count=%b", $realtime, done, count);
        end
    end

    `include "checks.svh"

    // Pulse start on tclk, or raise it and leave it high
    task automatic arm(input bit pulse);
        @(negedge tclk);
        start = 1'b1;
        @(negedge tclk);
        check(done === 1'b0, "done cleared after start");
        if (pulse) start = 1'b0;
    endtask

    // Wait until sq is low, well away from a rising edge
    task automatic away_from_rise();
        if (sq !== 1'b0) @(negedge sq);
        repeat (3) @(negedge tclk);
    endtask

    // Expected count between two recorded rising edges of sq
    function automatic real exact_count(input int first);
        return (rise_ns[first + PERIODS] - rise_ns[first]) / TCLK_NS;
    endfunction

    // Check done, the count and its hold for the window that opens at rise first
    task automatic judge(input string name, input int first);
        real exact;
        real error;
        int held;
        check(rises_at_done > first + PERIODS, $sformatf("%s: done after %0d periods, expected %0d", name,
                                                          rises_at_done - first - 1, PERIODS));
        if (rises_at_done > first + PERIODS)
            check(done_rise_ns <= rise_ns[first + PERIODS] + 4 * TCLK_NS,
                  $sformatf("%s: done %0.1f ns after the 64th period ended", name,
                            done_rise_ns - rise_ns[first + PERIODS]));

        // Compare an early count with the whole window too
        wait (rises > first + PERIODS);
        exact = exact_count(first);
        if (exact >= FULL + 1.0) begin
            check(count === 16'hffff, $sformatf("%s: count %0d, expected saturation at %0d (exact %0.2f)",
                                                name, count, FULL, exact));
        end else begin
            error = count - exact;
            check(error <= 1.0 && error >= -1.0,
                  $sformatf("%s: count %0d, expected %0.2f", name, count, exact));
        end
        $display("  %s: count %0d, exact %0.2f, frequency %0.3f kHz", name, count, exact,
                 PERIODS * 1.0e4 / count);

        // Hold count and done over five more periods
        held = count;
        repeat (5) @(posedge sq);
        check(done === 1'b1 && count === held, $sformatf("%s: done and count held", name));
    endtask

    // One measurement at a frequency, a random start phase and jitter
    task automatic measure(input string name, input real frequency_hz, input real jitter_ns,
                           input bit pulse);
        int first;
        int done_before;
        source.play(frequency_hz, uniform(), jitter_ns, seed);
        away_from_rise();
        done_before = done_rises;
        first = rises;
        arm(pulse);
        await_done(name, first, done_before, (PERIODS + 3) * 1.0e9 / frequency_hz + 1000.0);
        start = 1'b0;
    endtask

    // Wait for done up to a limit, then judge the window that opens at rise first
    task automatic await_done(input string name, input int first, input int done_before, input real limit_ns);
        fork : wait_done
            wait (done_rises > done_before);
            #(limit_ns);
        join_any
        disable wait_done;
        check(done_rises > done_before, $sformatf("%s: done never rose", name));
        if (done_rises > done_before) judge(name, first);
    endtask

    // Run the cases
    initial begin
        real frequency_hz;

        rst_n = 1'b0;
        repeat (3) @(negedge tclk);
        rst_n = 1'b1;
        repeat (3) @(negedge tclk);
        check(done === 1'b0 && count === 16'd0, "idle after reset");

        $display("trim range, random phases");
        measure("count 8650, 73.988 kHz", 640.0e6 / 8650, 0.0, 1'b1);
        measure("count 8000, 80.0 kHz", 80.0e3, 0.0, 1'b1);
        measure("count 7002, 91.4 kHz", 91.4e3, 0.0, 1'b1);
        measure("count 6400, 100 kHz", 100.0e3, 0.0, 1'b1);
        measure("count 5818, 110 kHz", 110.0e3, 0.0, 1'b1);
        measure("count 5161, 124 kHz", 124.0e3, 0.0, 1'b1);
        measure("count 4740, 135.02 kHz", 640.0e6 / 4740, 0.0, 1'b1);
        for (int i = 0; i < 6; i++) begin
            frequency_hz = 74.0e3 + 61.0e3 * uniform();
            measure($sformatf("random %0.3f kHz", frequency_hz / 1.0e3), frequency_hz, 0.0, 1'b1);
        end

        $display("jitter");
        measure("100 kHz, 2 ns rms", 100.0e3, 2.0, 1'b1);
        measure("91.4 kHz, 20 ns rms", 91.4e3, 20.0, 1'b1);
        measure("135 kHz, 50 ns rms", 135.0e3, 50.0, 1'b1);

        $display("start held high");
        measure("100 kHz, start held", 100.0e3, 0.0, 1'b0);

        $display("restart during a count");
        restart();

        $display("missing sq");
        missing(1'b0);
        missing(1'b1);

        $display("saturation");
        measure("9.8 kHz, just below saturation", 9.8e3, 0.0, 1'b1);
        measure("9.7 kHz, saturated", 9.7e3, 0.0, 1'b1);
        measure("5 kHz, saturated", 5.0e3, 0.0, 1'b1);
        stopped();

        $display("start high when reset is released");
        released(0.05);
        released(0.30);
        released(0.55);
        released(0.80);

        $display("result: checks = %0d failures = %0d unknown_outputs = %0d", checks, failures, unknown_outputs);
        $finish;
    end

    // A second start edge during a count opens a new window
    task automatic restart();
        int first;
        int done_before;
        source.play(100.0e3, uniform(), 0.0, seed);
        away_from_rise();
        done_before = done_rises;
        arm(1'b1);
        repeat (20) @(posedge sq);
        away_from_rise();
        first = rises;
        arm(1'b1);
        fork : wait_restart
            wait (done_rises > done_before);
            #(70.0 * 10.0e3);
        join_any
        disable wait_restart;
        check(done_rises == done_before + 1, "restart: done rose once, at the end of the second window");
        if (done_rises > done_before) judge("restart at 100 kHz", first);
    endtask

    // No edge on sq: done stays low and the count stays known
    task automatic missing(input logic level);
        int done_before;
        source.hold(level);
        repeat (3) @(negedge tclk);
        done_before = done_rises;
        arm(1'b1);
        #(2.0e6);
        check(done_rises == done_before && done === 1'b0,
              $sformatf("missing sq held at %b: done stayed low", level));
        check(count === 16'd0, $sformatf("missing sq held at %b: count %0d stayed 0", level, count));
    endtask

    // Give up if a wait never ends
    initial time_out(500.0e6);

    // sq stops during a count: the count saturates and stays there
    task automatic stopped();
        int done_before;
        source.play(100.0e3, uniform(), 0.0, seed);
        away_from_rise();
        done_before = done_rises;
        arm(1'b1);
        repeat (10) @(posedge sq);
        source.hold(1'b0);
        #((FULL + 100) * TCLK_NS);
        check(count === 16'hffff, $sformatf("sq stopped: count %0d, expected saturation", count));
        #(1.0e6);
        check(count === 16'hffff && done === 1'b0 && done_rises == done_before,
              $sformatf("sq stopped: count %0d held at saturation with done low", count));
    endtask

    // start held high while rst_n is pulsed and released at a phase of sq; the
    // window must open at the first rising edge of sq after the release
    task automatic released(input real phase_turns);
        int first;
        int done_before;
        string name;
        string level;
        real period_ns = 1.0e9 / 100.0e3;
        source.play(1.0e9 / period_ns, uniform(), 0.0, seed);
        @(posedge sq);
        #(phase_turns * period_ns);
        @(negedge tclk);
        start = 1'b1;
        rst_n = 1'b0;
        repeat (3) @(negedge tclk);
        check(done === 1'b0 && count === 16'd0, "reset with start high: done and count cleared");
        level = sq ? "high" : "low";
        name = $sformatf("released %0.2f turns after a rise of sq, sq %s", phase_turns, level);
        done_before = done_rises;
        first = rises;
        rst_n = 1'b1;
        await_done(name, first, done_before, (PERIODS + 3) * period_ns + 1000.0);
        start = 1'b0;
    endtask

endmodule
