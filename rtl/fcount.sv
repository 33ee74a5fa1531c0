// Frequency counter
`timescale 1ns/1ps

module fcount (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test,
    input  logic       osc,
    output logic [9:0] code,
    output logic       valid
);

    localparam int SKIP = 16;
    localparam int PERIODS = 8;
    localparam logic [9:0] FULL = '1;

    logic [1:0] en_sync, test_sync, osc_sync;
    logic       en_clear_n, test_clear_n;
    logic       run, gate, gclk;
    logic       osc_last, rise;
    logic [4:0] skipped;
    logic [2:0] periods;
    logic       measuring;
    logic [9:0] count;

    // Synchronise EN and TEST
    // Each chain is cleared at once by its own pin, so a low EN or TEST stops
    // the counter without a clock, and the release reaches it two cycles later.
    assign en_clear_n   = rst_n & en;
    assign test_clear_n = rst_n & test;

    always_ff @(posedge clk or negedge en_clear_n)
        if (!en_clear_n) en_sync <= '0;
        else             en_sync <= {en_sync[0], 1'b1};

    always_ff @(posedge clk or negedge test_clear_n)
        if (!test_clear_n) test_sync <= '0;
        else               test_sync <= {test_sync[0], 1'b1};

    assign run = en_sync[1] & test_sync[1];

    // Gate the clock
    always_latch
        if (!clk) gate <= run;

    assign gclk = clk & gate;

    // Synchronise osc and find its rising edges
    always_ff @(posedge gclk or negedge run)
        if (!run) {osc_last, osc_sync} <= '0;
        else      {osc_last, osc_sync} <= {osc_sync, osc};

    assign rise = osc_sync[1] & ~osc_last;

    // Skip the first edges, then count clock cycles over each group of periods
    always_ff @(posedge gclk or negedge run)
        if (!run) begin
            skipped   <= '0;
            measuring <= 1'b0;
            periods   <= '0;
            count     <= '0;
            code      <= '0;
            valid     <= 1'b0;
        end else begin
            if (count != FULL) count <= count + 1'b1;

            if (rise) begin
                if (!measuring) begin
                    count <= 10'd1;
                    if (skipped == SKIP) measuring <= 1'b1;
                    else                 skipped <= skipped + 1'b1;
                end else if (periods == PERIODS - 1) begin
                    count   <= 10'd1;
                    periods <= '0;
                    code    <= count;
                    valid   <= 1'b1;
                end else begin
                    periods <= periods + 1'b1;
                end
            end

            // Report a stopped oscillator as a full count
            if (count == FULL) begin
                code  <= FULL;
                valid <= 1'b1;
            end
        end

endmodule
