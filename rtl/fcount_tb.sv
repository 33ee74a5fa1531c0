// Frequency counter bench
`timescale 1ps/1ps

module fcount_tb;

    localparam longint CLOCK_PERIOD = 100_000;
    localparam longint FIRST_EDGE = CLOCK_PERIOD / 2;
    localparam int SKIPPED_RISES = 16;
    localparam int GROUP_PERIODS = 8;
    localparam logic [9:0] FULL = 10'd1023;
    localparam int RANDOM_CASES = 200;
    localparam int CODES_PER_CASE = 3;
    localparam int MAX_RISES = 4096;
    localparam int MAX_CYCLES = 2_000_000;
    localparam int SHOWN_FAILURES = 20;

    logic       clk = 1'b0;
    logic       rst_n, en, test, osc;
    logic [9:0] code;
    logic       valid;
    logic [9:0] expected_code;
    logic       expected_valid, expected_unknown;

    int seed = 1;
    int cycle = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int cycles_checked = 0;
    int cycles_unsure = 0;
    int codes_checked = 0;
    real worst_offset = 0.0;
    bit reset_seen = 1'b0;

    fcount dut (
        .clk(clk), .rst_n(rst_n), .en(en), .test(test), .osc(osc),
        .code(code), .valid(valid)
    );

    fcount_model model (
        .clk(clk), .rst_n(rst_n), .en(en), .test(test), .osc(osc),
        .code(expected_code), .valid(expected_valid), .unknown(expected_unknown)
    );

    // Clock
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Stop a runaway run
    always @(posedge clk) begin
        cycle = cycle + 1;
        if (cycle > MAX_CYCLES) begin
            $display("fcount_tb: error: the run passed %0d cycles", MAX_CYCLES);
            $fatal(1);
        end
    end

    // Failure reports
    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= SHOWN_FAILURES)
            $display("fcount_tb: FAIL at %0t ps: %s", $time, what);
    endtask

    task automatic count_unknown(input string what);
        unknown_outputs = unknown_outputs + 1;
        if (unknown_outputs <= SHOWN_FAILURES)
            $display("fcount_tb: UNKNOWN at %0t ps: %s, code %b valid %b", $time, what, code, valid);
    endtask

    // Find an X or Z on the outputs
    // Icarus 13 returns 1 for $isunknown of a concatenation even when every bit is known, so
    // the XOR reduction stands in.
    function automatic bit outputs_unknown();
        return (^{code, valid}) === 1'bx;
    endfunction

    // Check the outputs against a wanted code
    task automatic expect_outputs(input logic [9:0] wanted_code, input logic wanted_valid, input string where,
                                  input string source = "expected");
        if (outputs_unknown())
            count_unknown(where);
        else if (code !== wanted_code || valid !== wanted_valid)
            fail($sformatf("%s: code %0d valid %b, %s code %0d valid %b",
                           where, code, valid, source, wanted_code, wanted_valid));
    endtask

    // Compare with the model
    // Leave the outputs unjudged while the model is unsure after an unknown OSC or enable.
    // A stop clears the doubt, and the cases check the counter after it.
    task automatic compare(input string where);
        if (!reset_seen) return;
        if (expected_unknown) begin
            cycles_unsure = cycles_unsure + 1;
            return;
        end
        cycles_checked = cycles_checked + 1;
        expect_outputs(expected_code, expected_valid, where, "model");
    endtask

    always @(negedge clk) compare("cycle");

    // Random numbers
    function automatic longint pick(input longint low, input longint high);
        longint draw;
        draw = $unsigned($random(seed));
        return low + draw % (high - low + 1);
    endfunction

    // Wait a number of cycles and move off the clock edges
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
        #(CLOCK_PERIOD / 5);
    endtask

    // Oscillator
    bit      oscillating = 1'b0;
    longint  period = 2_000_000;
    int      duty_pct = 50;
    int      jitter_ppm = 0;
    longint  first_delay = 0;
    longint  rise_time [0:MAX_RISES-1];
    int      rise_total = 0;

    // Keep an oscillator edge off the sampling clock edges
    function automatic longint off_edges(input longint delay);
        if (($time + delay - FIRST_EDGE) % CLOCK_PERIOD == 0) return delay + 1;
        return delay;
    endfunction

    always begin : oscillator
        longint length, high;

        wait (oscillating);
        osc = 1'b0;
        #(off_edges(first_delay));
        forever begin
            length = period + period * pick(-jitter_ppm, jitter_ppm) / 1_000_000;
            high = length * duty_pct / 100;
            osc = 1'b1;
            if (rise_total < MAX_RISES) rise_time[rise_total] = $time;
            rise_total = rise_total + 1;
            #(off_edges(high));
            osc = 1'b0;
            #(off_edges(length - high));
        end
    end

    task automatic start_oscillation(input longint new_period, input int new_duty_pct,
                                     input int new_jitter_ppm, input longint delay);
        period = new_period;
        duty_pct = new_duty_pct;
        jitter_ppm = new_jitter_ppm;
        first_delay = delay;
        rise_total = 0;
        oscillating = 1'b1;
    endtask

    task automatic stop_oscillation(input logic level);
        oscillating = 1'b0;
        disable oscillator;
        osc = level;
    endtask

    // Codes from the oscillator's edge times
    // A rise first sampled at clock edge k reaches the count at edge k + 2, so a code is
    // the number of clock edges between two rises eight periods apart. The oscillation
    // starts low after TEST rises, so its first rise is the counter's first.
    bit timed = 1'b0;
    int timed_groups = 0;

    function automatic longint edges_before(input longint when);
        if (when < FIRST_EDGE) return 0;
        return (when - FIRST_EDGE) / CLOCK_PERIOD + 1;
    endfunction

    function automatic longint counted_at(input longint when);
        return FIRST_EDGE + (edges_before(when) + 2) * CLOCK_PERIOD;
    endfunction

    always @(negedge clk) if (timed) check_edge_times();

    task automatic check_edge_times();
        int groups, last, first;
        longint edges;
        real offset;

        groups = 0;
        while (SKIPPED_RISES + 1 + GROUP_PERIODS * (groups + 1) <= rise_total &&
               SKIPPED_RISES + 1 + GROUP_PERIODS * (groups + 1) <= MAX_RISES &&
               counted_at(rise_time[SKIPPED_RISES + GROUP_PERIODS * (groups + 1)]) < $time)
            groups = groups + 1;

        if (groups == 0) begin
            expect_outputs(10'd0, 1'b0, "before the first code");
            return;
        end

        last = SKIPPED_RISES + GROUP_PERIODS * groups;
        first = last - GROUP_PERIODS;
        edges = edges_before(rise_time[last]) - edges_before(rise_time[first]);
        expect_outputs(edges[9:0], 1'b1, $sformatf("code of group %0d from edge times", groups));

        if (groups > timed_groups) begin
            timed_groups = groups;
            codes_checked = codes_checked + 1;
            offset = real'(code) - real'(rise_time[last] - rise_time[first]) / CLOCK_PERIOD;
            if (offset < 0) offset = -offset;
            if (offset > worst_offset) worst_offset = offset;
        end
    endtask

    // Pin changes with a check that a stop clears the outputs at once
    task automatic set_pins(input logic new_rst_n, input logic new_en, input logic new_test);
        rst_n = new_rst_n;
        en = new_en;
        test = new_test;
        #1000;
        if (rst_n === 1'b0 || en === 1'b0 || test === 1'b0)
            expect_outputs(10'd0, 1'b0, "1 ns after a stop");
    endtask

    // Hold a stop, then run
    task automatic restart(input logic stop_rst_n, input logic stop_en, input logic stop_test,
                           input int stopped_cycles, input int running_cycles);
        set_pins(stop_rst_n, stop_en, stop_test);
        wait_cycles(stopped_cycles);
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles(running_cycles);
    endtask

    task automatic progress(input string what);
        $display("fcount_tb: %s (cycle %0d, failures %0d, unknown outputs %0d)",
                 what, cycle, failures, unknown_outputs);
    endtask

    // Reset with every input unknown
    task automatic reset_case();
        progress("reset with EN, TEST and OSC unknown");
        wait_cycles(2);
        rst_n = 1'b0;
        #1000;
        reset_seen = 1'b1;
        expect_outputs(10'd0, 1'b0, "1 ns after RST_N fell");
        wait_cycles(3);
        osc = 1'b0;
        set_pins(1'b0, 1'b0, 1'b0);
        wait_cycles(2);
        set_pins(1'b1, 1'b0, 1'b0);
        wait_cycles(4);
        expect_outputs(10'd0, 1'b0, "after reset");
    endtask

    // One oscillation from TEST rising until a few codes are out
    task automatic timed_case(input longint new_period, input int new_duty_pct, input int new_jitter_ppm);
        int limit;

        set_pins(1'b1, 1'b1, 1'b0);
        wait_cycles(3);
        timed_groups = 0;
        start_oscillation(new_period, new_duty_pct, new_jitter_ppm, 500_000 + pick(0, new_period));
        timed = 1'b1;
        set_pins(1'b1, 1'b1, 1'b1);

        limit = (SKIPPED_RISES + 2 + GROUP_PERIODS * CODES_PER_CASE) * 2 * new_period / CLOCK_PERIOD;
        while (timed_groups < CODES_PER_CASE && limit > 0) begin
            wait_cycles(1);
            limit = limit - 1;
        end
        if (timed_groups < CODES_PER_CASE)
            fail($sformatf("%0d codes of %0d with a period of %0d ps", timed_groups, CODES_PER_CASE, new_period));

        wait_cycles(2);
        timed = 1'b0;
        set_pins(1'b1, 1'b1, 1'b0);
        stop_oscillation(1'b0);
        wait_cycles(3);
    endtask

    task automatic period_cases();
        progress("periods of 250 kHz, 500 kHz and 1 MHz");
        timed_case(4_000_000, 50, 0);
        timed_case(2_000_000, 50, 0);
        timed_case(1_000_000, 50, 0);

        progress($sformatf("%0d random periods from 1 to 4 us", RANDOM_CASES));
        for (int index = 1; index <= RANDOM_CASES; index++) begin
            timed_case(pick(1_000_000, 4_000_000), pick(35, 65), (index % 2) ? 10_000 : 0);
            if (index % 50 == 0)
                progress($sformatf("random periods: %0d of %0d cases, %0d codes", index, RANDOM_CASES, codes_checked));
        end
    endtask

    // Enable sequences on a free-running oscillation
    task automatic sequence_cases();
        int full_run;

        full_run = 2 * (SKIPPED_RISES + 2 * GROUP_PERIODS) * 2_345_678 / CLOCK_PERIOD / 2 + 40;
        set_pins(1'b1, 1'b0, 1'b0);
        start_oscillation(2_345_678, 45, 0, 1_234_567);

        progress("TEST rising with EN high");
        restart(1'b1, 1'b1, 1'b0, 5, full_run);

        progress("EN cycled with TEST high");
        restart(1'b1, 1'b0, 1'b1, 3, 400);
        en = 1'b0;
        #20_000;
        expect_outputs(10'd0, 1'b0, "during a 20 ns EN low pulse");
        en = 1'b1;
        wait_cycles(full_run);
        restart(1'b1, 1'b0, 1'b1, 1, full_run);

        progress("TEST cycled with EN high");
        restart(1'b1, 1'b1, 1'b0, 2, 250);
        restart(1'b1, 1'b1, 1'b0, 1, full_run);

        progress("EN and TEST rising and falling together");
        restart(1'b1, 1'b0, 1'b0, 4, full_run);
        set_pins(1'b1, 1'b0, 1'b0);
        wait_cycles(4);

        progress("RST_N low in the middle of a count");
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles(600);
        restart(1'b0, 1'b1, 1'b1, 2, full_run);
        rst_n = 1'b0;
        #30_000;
        expect_outputs(10'd0, 1'b0, "during a 30 ns RST_N low pulse");
        rst_n = 1'b1;
        wait_cycles(full_run);

        progress("EN low while TEST falls");
        set_pins(1'b1, 1'b0, 1'b1);
        wait_cycles(1);
        set_pins(1'b1, 1'b0, 1'b0);
        wait_cycles(3);
        set_pins(1'b1, 1'b1, 1'b0);
        wait_cycles(3);
        stop_oscillation(1'b0);
        set_pins(1'b1, 1'b0, 1'b0);
    endtask

    // Stopped and slow oscillations report a full count
    task automatic stopped_cases();
        progress("oscillator stopped low");
        osc = 1'b0;
        restart(1'b1, 1'b1, 1'b0, 2, 1000);
        expect_outputs(10'd0, 1'b0, "1000 cycles without an edge");
        wait_cycles(40);
        expect_outputs(FULL, 1'b1, "1040 cycles without an edge");
        set_pins(1'b1, 1'b1, 1'b0);

        progress("oscillator stopped low, EN rising last");
        restart(1'b1, 1'b0, 1'b1, 2, 1040);
        expect_outputs(FULL, 1'b1, "1040 cycles after EN rose");
        set_pins(1'b1, 1'b1, 1'b0);

        progress("oscillator stopped high");
        osc = 1'b1;
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles(1040);
        expect_outputs(FULL, 1'b1, "1040 cycles held high");
        set_pins(1'b1, 1'b1, 1'b0);

        progress("oscillator stopping after its first code, then starting again");
        start_oscillation(2_000_000, 50, 0, 700_000);
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles((SKIPPED_RISES + GROUP_PERIODS + 2) * 20);
        expect_outputs(10'd160, 1'b1, "first code at 500 kHz");
        stop_oscillation(1'b0);
        wait_cycles(1040);
        expect_outputs(FULL, 1'b1, "1040 cycles after the oscillator stopped");
        start_oscillation(2_000_000, 50, 0, 700_000);
        wait_cycles(3 * GROUP_PERIODS * 20);
        expect_outputs(10'd160, 1'b1, "code after the oscillator started again");
        stop_oscillation(1'b0);
        set_pins(1'b1, 1'b1, 1'b0);

        progress("oscillation at 60 kHz, over the count's range");
        start_oscillation(16_666_667, 50, 0, 300_000);
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles((SKIPPED_RISES + GROUP_PERIODS + 2) * 167);
        expect_outputs(FULL, 1'b1, "8 periods at 60 kHz");
        stop_oscillation(1'b0);
        set_pins(1'b1, 1'b1, 1'b0);
    endtask

    // Unknown inputs
    task automatic unknown_cases();
        progress("OSC unknown or floating with EN low");
        set_pins(1'b1, 1'b0, 1'b1);
        osc = 1'bx;
        wait_cycles(20);
        osc = 1'bz;
        wait_cycles(20);
        expect_outputs(10'd0, 1'b0, "OSC unknown with EN low");

        progress("OSC unknown with TEST low");
        set_pins(1'b1, 1'b1, 1'b0);
        osc = 1'bx;
        wait_cycles(20);
        expect_outputs(10'd0, 1'b0, "OSC unknown with TEST low");

        progress("EN, TEST and OSC unknown with RST_N low");
        set_pins(1'b0, 1'bx, 1'bx);
        wait_cycles(20);
        expect_outputs(10'd0, 1'b0, "inputs unknown with RST_N low");
        set_pins(1'b0, 1'b0, 1'b0);
        osc = 1'b0;
        set_pins(1'b1, 1'b0, 1'b0);

        progress("EN unknown with TEST low, TEST unknown with EN low");
        start_oscillation(1_500_000, 50, 0, 100_000);
        set_pins(1'b1, 1'bx, 1'b0);
        wait_cycles(300);
        expect_outputs(10'd0, 1'b0, "EN unknown with TEST low");
        set_pins(1'b1, 1'b0, 1'bx);
        wait_cycles(300);
        expect_outputs(10'd0, 1'b0, "TEST unknown with EN low");
        set_pins(1'b1, 1'b0, 1'b0);
        stop_oscillation(1'b0);

        progress("OSC unknown while counting, then cleared by TEST");
        start_oscillation(2_000_000, 50, 0, 700_000);
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles((SKIPPED_RISES + GROUP_PERIODS + 2) * 20);
        stop_oscillation(1'bx);
        wait_cycles(5);
        start_oscillation(2_000_000, 50, 0, 300_000);
        wait_cycles(200);
        set_pins(1'b1, 1'b1, 1'b0);
        wait_cycles(3);
        expect_outputs(10'd0, 1'b0, "TEST low after an unknown OSC");
        set_pins(1'b1, 1'b1, 1'b1);
        wait_cycles((SKIPPED_RISES + 2 * GROUP_PERIODS + 2) * 20);
        expect_outputs(10'd160, 1'b1, "code after the unknown OSC was cleared");
        stop_oscillation(1'b0);
        set_pins(1'b1, 1'b0, 1'b0);
    endtask

    initial begin
        reset_case();
        period_cases();
        sequence_cases();
        stopped_cases();
        unknown_cases();
        wait_cycles(5);

        $display("fcount_tb: %0d cycles compared with the model, %0d left out while it was unsure",
                 cycles_checked, cycles_unsure);
        $display("fcount_tb: %0d codes checked against the edge times, each at most %.3f cycles from 8 periods",
                 codes_checked, worst_offset);
        $display("cycles_checked = %0d", cycles_checked);
        $display("codes_checked = %0d", codes_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
