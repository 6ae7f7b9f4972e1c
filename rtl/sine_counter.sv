// Reciprocal counter of the test mode
`timescale 1ns / 1ps

module sine_counter #(
    parameter int PERIODS = 64,
    parameter int WIDTH = 16
) (
    input  logic             tclk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             sq,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    localparam logic [WIDTH-1:0] FULL = '1;

    typedef enum logic [1:0] {IDLE, ARMED, COUNTING, HOLD} state_t;

    state_t state;
    logic [1:0] reset_sync;
    logic reset_n;
    logic [2:0] sq_sync;
    logic start_seen;
    logic [$clog2(PERIODS+1)-1:0] periods;
    logic sq_rise;
    logic start_rise;

    // Release reset on tclk, assert it at once
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Bring sq into the tclk domain, third flop for the edge. The flops reset
    // high, so that no rising edge is seen before two samples of sq: a high sq
    // shows none, and a low one waits for its next real rise.
    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n) sq_sync <= 3'b111;
        else          sq_sync <= {sq_sync[1:0], sq};
    end
    assign sq_rise = sq_sync[1] & ~sq_sync[2];

    // Start is synchronous to tclk; act on its rising edge
    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n) start_seen <= 1'b0;
        else          start_seen <= start;
    end
    assign start_rise = start & ~start_seen;

    // Count tclk cycles from one rising edge of sq to the PERIODS-th after it
    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= IDLE;
            periods <= '0;
            count   <= '0;
        end else if (start_rise) begin
            state   <= ARMED;
            periods <= '0;
            count   <= '0;
        end else begin
            case (state)
                ARMED:
                    if (sq_rise) state <= COUNTING;
                COUNTING: begin
                    if (count != FULL) count <= count + 1'b1;
                    if (sq_rise) begin
                        periods <= periods + 1'b1;
                        if (periods == PERIODS - 1) state <= HOLD;
                    end
                end
                default: ;
            endcase
        end
    end
    assign done = (state == HOLD);

endmodule
