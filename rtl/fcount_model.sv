// Frequency counter reference model
`timescale 1ns/1ps

module fcount_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test,
    input  logic       osc,
    output logic [9:0] code,
    output logic       valid,
    output logic       unknown
);

    localparam int SKIPPED_RISES = 16;
    localparam int GROUP_PERIODS = 8;
    localparam int FULL_COUNT = 1023;

    // Enable chains
    // An edge count reaches 2 after two clock edges with the pin and RST_N high. A chain
    // that saw an unknown pin is unsure until two such edges fill it again.
    int en_edges = 0;
    int test_edges = 0;
    bit en_unsure = 1'b1;
    bit test_unsure = 1'b1;

    // Oscillation as the count sees it, one, two and three gated edges late
    bit seen_1, seen_2, seen_3;
    int rises;
    int cycles;

    initial begin
        code = 'x;
        valid = 1'bx;
        unknown = 1'b1;
    end

    function automatic bit stopped();
        return (!en_unsure && en_edges < 2) || (!test_unsure && test_edges < 2);
    endfunction

    function automatic bit running();
        return !en_unsure && !test_unsure && en_edges == 2 && test_edges == 2;
    endfunction

    task automatic clear_count();
        seen_1 = 1'b0;
        seen_2 = 1'b0;
        seen_3 = 1'b0;
        rises = 0;
        cycles = 0;
        code = '0;
        valid = 1'b0;
        unknown = 1'b0;
    endtask

    // Clear or doubt the datapath from the chains
    // A datapath that was ever unsure stays so until a stop clears it.
    task automatic settle();
        if (stopped()) clear_count();
        else if (!running()) unknown = 1'b1;
    endtask

    task automatic report(input int elapsed);
        code = (elapsed >= FULL_COUNT) ? FULL_COUNT[9:0] : elapsed[9:0];
        valid = 1'b1;
    endtask

    // Count one gated clock edge
    task automatic count_edge();
        bit rise;
        int elapsed;

        if (osc !== 1'b0 && osc !== 1'b1) begin
            unknown = 1'b1;
            return;
        end

        rise = seen_2 && !seen_3;
        seen_3 = seen_2;
        seen_2 = seen_1;
        seen_1 = osc;

        elapsed = cycles;
        cycles = elapsed + 1;
        if (rise) begin
            rises = rises + 1;
            if (rises <= SKIPPED_RISES + 1) begin
                cycles = 1;
            end else if ((rises - SKIPPED_RISES - 1) % GROUP_PERIODS == 0) begin
                report(elapsed);
                cycles = 1;
            end
        end

        if (elapsed >= FULL_COUNT) report(FULL_COUNT);
    endtask

    // Clear a chain at once on a low pin
    always @(rst_n, en, test) begin
        if (rst_n === 1'b0 || en === 1'b0) begin
            en_edges = 0;
            en_unsure = 1'b0;
        end else if (rst_n !== 1'b1 || en !== 1'b1) begin
            en_edges = 0;
            en_unsure = 1'b1;
        end

        if (rst_n === 1'b0 || test === 1'b0) begin
            test_edges = 0;
            test_unsure = 1'b0;
        end else if (rst_n !== 1'b1 || test !== 1'b1) begin
            test_edges = 0;
            test_unsure = 1'b1;
        end

        settle();
    end

    // Step the chains and the count on each clock edge
    // The gated clock reaches the count only when the chains were full before the edge.
    always @(posedge clk) begin
        bit counting;

        counting = running();

        if (rst_n === 1'b1 && en === 1'b1) begin
            if (en_edges < 2) en_edges = en_edges + 1;
            if (en_edges == 2) en_unsure = 1'b0;
        end

        if (rst_n === 1'b1 && test === 1'b1) begin
            if (test_edges < 2) test_edges = test_edges + 1;
            if (test_edges == 2) test_unsure = 1'b0;
        end

        if (counting && !unknown) count_edge();
        settle();
    end

endmodule
