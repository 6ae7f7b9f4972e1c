// Counter wrapper for d_cosim
`timescale 1ns / 1ps

// One input and one output vector, because d_cosim maps its pins to the
// ports bit by bit in declaration order, most significant bit first
module counter_cosim (
    input  logic [2:0]  in,   // {start, rst_n, sq}
    output logic [16:0] out   // {done, count}
);

    logic tclk = 1'b0;
    logic done;
    logic [15:0] count;

    // Run the 10 MHz tester clock here, not in ngspice, because each ngspice
    // event bounds the analog step. It rises at 50 ns past every 100 ns, so
    // inputs that change on whole multiples of 100 ns meet it half a period early.
    always #50 tclk = ~tclk;

    sine_counter counter (
        .tclk (tclk),
        .rst_n(in[1]),
        .start(in[2]),
        .sq   (in[0]),
        .done (done),
        .count(count)
    );

    // Pass count out once done is asserted. Every change of a d_cosim output
    // cuts the analog step, and the live count changes on every tclk cycle.
    assign out = {done, done ? count : 16'd0};

endmodule
