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
    localparam int EN_CHAIN = 0;
    localparam int TEST_CHAIN = 1;
    int edges [2] = '{0, 0};
    bit unsure [2] = '{1'b1, 1'b1};

    // Oscillation as the count sees it, one, two and three gated edges late
    bit seen_1, seen_2, seen_3;
    int rises;
    int cycles;

    initial begin
        code = 'x;
        valid = 1'bx;
        unknown = 1'b1;
    end

    function automatic logic chain_pin(input int chain);
        return (chain == EN_CHAIN) ? en : test;
    endfunction

    function automatic bit chain_stopped(input int chain);
        return !unsure[chain] && edges[chain] < 2;
    endfunction

    function automatic bit chain_full(input int chain);
        return !unsure[chain] && edges[chain] == 2;
    endfunction

    function automatic bit stopped();
        return chain_stopped(EN_CHAIN) || chain_stopped(TEST_CHAIN);
    endfunction

    function automatic bit running();
        return chain_full(EN_CHAIN) && chain_full(TEST_CHAIN);
    endfunction

    // Clear a chain at once on a low pin
    task automatic clear_chain(input int chain);
        if (rst_n === 1'b0 || chain_pin(chain) === 1'b0) begin
            edges[chain] = 0;
            unsure[chain] = 1'b0;
        end else if (rst_n !== 1'b1 || chain_pin(chain) !== 1'b1) begin
            edges[chain] = 0;
            unsure[chain] = 1'b1;
        end
    endtask

    // Fill a chain on a clock edge
    task automatic step_chain(input int chain);
        if (rst_n === 1'b1 && chain_pin(chain) === 1'b1) begin
            if (edges[chain] < 2) edges[chain] = edges[chain] + 1;
            if (edges[chain] == 2) unsure[chain] = 1'b0;
        end
    endtask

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

    // Clear the chains on a pin change
    always @(rst_n, en, test) begin
        clear_chain(EN_CHAIN);
        clear_chain(TEST_CHAIN);
        settle();
    end

    // Step the chains and the count on each clock edge
    // The gated clock reaches the count only when the chains were full before the edge.
    always @(posedge clk) begin
        bit counting;

        counting = running();
        step_chain(EN_CHAIN);
        step_chain(TEST_CHAIN);

        if (counting && !unknown) count_edge();
        settle();
    end

endmodule
