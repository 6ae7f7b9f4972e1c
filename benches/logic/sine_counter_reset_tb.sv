// Reset test of the reciprocal counter
`timescale 1ns / 1ps

module sine_counter_reset_tb;

    localparam real TCLK_NS = 100.0;
    localparam int PERIODS = 64;

    logic tclk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic start;
    logic sq_drive;
    logic sq_defined = 1'b0;
    logic done;
    logic [15:0] count;
    wire source_sq;
    wire sq = sq_defined ? source_sq : 1'bx;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int seed = 11;

    real rise_ns [0:1023];
    int rises = 0;

    sine_source source (.sq(source_sq));

    sine_counter dut (
        .tclk(tclk),
        .rst_n(rst_n),
        .start(start),
        .sq(sq),
        .done(done),
        .count(count)
    );

    // Hold tclk low until the tester starts it
    always #(TCLK_NS / 2) if (clock_on) tclk = ~tclk;

    always @(posedge source_sq) begin
        if (sq_defined) begin
            if (rises < 1024) rise_ns[rises] = $realtime;
            rises = rises + 1;
        end
    end

    // Look at the outputs: known, done low and count zero while cleared
    task automatic look(input string what, input bit cleared);
        checks = checks + 1;
        if ($isunknown(done) || $isunknown(count)) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL unknown output %s at %0.1f ns: done=%b count=%b", what, $realtime, done, count);
        end else if (cleared && (done !== 1'b0 || count !== 16'd0)) begin
            failures = failures + 1;
            $display("FAIL %s at %0.1f ns: done=%b count=%0d, expected both cleared", what, $realtime, done, count);
        end
    endtask

    // Look at every cycle of a stretch
    task automatic look_cycles(input int cycles, input string what, input bit cleared);
        repeat (cycles) begin
            @(negedge tclk);
            look(what, cleared);
        end
    endtask

    `include "checks.svh"

    task automatic pulse_start();
        @(negedge tclk);
        start = 1'b1;
        @(negedge tclk);
        start = 1'b0;
    endtask

    // Assert rst_n between clock edges and check the outputs clear at once
    task automatic reset_between_edges(input string what, input int held_cycles);
        @(posedge tclk);
        #(5.0 + 80.0 * uniform());
        rst_n = 1'b0;
        #1;
        look({what, ", 1 ns after rst_n fell"}, 1'b1);
        look_cycles(held_cycles, {what, ", rst_n held"}, 1'b1);
        #(10.0 + 30.0 * uniform());
        rst_n = 1'b1;
        look_cycles(20, {what, ", after release"}, 1'b1);
    endtask

    initial begin
        int first;

        // Power-up: no clock, sq unknown, rst_n low
        rst_n = 1'b0;
        start = 1'b0;
        #10;
        look("before the first tclk edge", 1'b1);
        #200;
        look("before the first tclk edge", 1'b1);

        $display("rst_n held with tclk running and sq unknown");
        clock_on = 1'b1;
        look_cycles(30, "rst_n held, sq unknown", 1'b1);

        $display("release with sq running");
        source.play(100.0e3, uniform(), 0.0, seed);
        sq_defined = 1'b1;
        look_cycles(5, "rst_n held, sq running", 1'b1);
        #(17.3);
        rst_n = 1'b1;
        look_cycles(200, "idle after release", 1'b1);

        $display("reset in the middle of a count");
        pulse_start();
        repeat (30) @(posedge source_sq);
        look("counting", 1'b0);
        check(done === 1'b0 && count > 0, "count running before the reset");
        reset_between_edges("mid-count reset", 10);

        $display("no done without a new start");
        repeat (70) @(posedge source_sq);
        look("idle after mid-count reset", 1'b1);

        $display("short reset pulse in the middle of a count");
        pulse_start();
        repeat (10) @(posedge source_sq);
        @(posedge tclk);
        #(20.0 + 20.0 * uniform());
        rst_n = 1'b0;
        #(30.0);
        look("short reset pulse", 1'b1);
        rst_n = 1'b1;
        look_cycles(100, "after short reset pulse", 1'b1);

        $display("reset with done asserted");
        @(negedge source_sq);
        first = rises;
        pulse_start();
        wait (done === 1'b1);
        repeat (3) @(negedge tclk);
        look("done asserted", 1'b0);
        check(count - (rise_ns[first + PERIODS] - rise_ns[first]) / TCLK_NS <= 1.0 &&
              count - (rise_ns[first + PERIODS] - rise_ns[first]) / TCLK_NS >= -1.0,
              $sformatf("count %0d before the reset", count));
        reset_between_edges("reset with done asserted", 5);

        $display("measurement after the resets");
        @(negedge source_sq);
        first = rises;
        pulse_start();
        wait (done === 1'b1);
        check(count - (rise_ns[first + PERIODS] - rise_ns[first]) / TCLK_NS <= 1.0 &&
              count - (rise_ns[first + PERIODS] - rise_ns[first]) / TCLK_NS >= -1.0,
              $sformatf("count %0d after the resets, expected %0.2f", count,
                        (rise_ns[first + PERIODS] - rise_ns[first]) / TCLK_NS));
        look_cycles(20, "holding after the resets", 1'b0);

        $display("result: checks = %0d failures = %0d unknown_outputs = %0d", checks, failures, unknown_outputs);
        $finish;
    end

    // Give up if a wait never ends
    initial time_out(20.0e6);

endmodule
