// Screen counter testbench

`timescale 1ns / 1ps

// Reference model of the counter's timing and decision
module counter_model #(
    parameter int WAIT_CYCLES   = 500_000,
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 1_000,
    parameter int COUNT_MIN     = 1_576,
    parameter int COUNT_MAX     = 1_608,
    parameter int COUNT_WIDTH   = 12
) (
    input logic ref_clk,
    input logic rst_n,
    input logic start,
    input logic clk
);
    int count;
    bit pass;
    bit done;

    int cycle;
    bit active;
    bit released;
    int skipped;
    int edges;
    int first;
    int last;

    // Count CLK edges from the third edge after the clear is released
    always @(posedge clk)
        if (released) begin
            if (skipped < 2) skipped++;
            else if (edges < 2 ** COUNT_WIDTH - 1) edges++;
        end

    // Follow the reference cycles from the last sampled start
    // Each count is read two reference edges before it is used, as the synchroniser delivers it.
    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            active = 0;
            released = 0;
            done = 0;
            pass = 0;
            count = 0;
        end else if (start) begin
            active = 1;
            cycle = 0;
            released = 0;
            skipped = 0;
            edges = 0;
            done = 0;
            pass = 0;
            count = 0;
        end else if (active) begin
            cycle++;
            if (cycle == WAIT_CYCLES) released = 1;
            if (cycle == WAIT_CYCLES + SETTLE_CYCLES - 2) first = edges;
            if (cycle == WAIT_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES - 2) last = edges;
            if (cycle == WAIT_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES) begin
                count = last - first;
                pass = count >= COUNT_MIN && count <= COUNT_MAX && last < 2 ** COUNT_WIDTH - 1;
                done = 1;
                active = 0;
                released = 0;
            end
        end
endmodule

module counter_tb;
    // Reference at 10 MHz, crystal at fs pulled 263 ppm up
    localparam real REF_PERIOD = 100.0;
    localparam real GOOD_PERIOD = 1.0e3 / 15.9192;

    // Small instance for most cases
    localparam int SMALL_WAIT = 16;
    localparam int SMALL_SETTLE = 8;
    localparam int SMALL_WINDOW = 200;
    localparam int SMALL_MIN = 315;
    localparam int SMALL_MAX = 322;
    localparam int SMALL_WIDTH = 10;
    localparam real SMALL_SPAN = SMALL_WINDOW * REF_PERIOD;

    // Product instance with the default parameters
    localparam int PRODUCT_WIDTH = 12;

    logic                     ref_clk = 1'b0;
    logic                     rst_n;
    logic                     clk = 1'b0;
    logic                     start_small = 1'b0;
    logic                     start_product = 1'b0;
    logic                     busy_small, done_small, pass_small;
    logic                     busy_product, done_product, pass_product;
    logic [SMALL_WIDTH-1:0]   count_small;
    logic [PRODUCT_WIDTH-1:0] count_product;

    int failures = 0;
    int reset_unknown = 0;
    int clock_generation = 0;

    xosc_counter #(
        .WAIT_CYCLES(SMALL_WAIT), .SETTLE_CYCLES(SMALL_SETTLE), .WINDOW_CYCLES(SMALL_WINDOW),
        .COUNT_MIN(SMALL_MIN), .COUNT_MAX(SMALL_MAX), .COUNT_WIDTH(SMALL_WIDTH)
    ) small_counter (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start_small), .clk(clk),
        .busy(busy_small), .done(done_small), .pass(pass_small), .count(count_small)
    );

    counter_model #(
        .WAIT_CYCLES(SMALL_WAIT), .SETTLE_CYCLES(SMALL_SETTLE), .WINDOW_CYCLES(SMALL_WINDOW),
        .COUNT_MIN(SMALL_MIN), .COUNT_MAX(SMALL_MAX), .COUNT_WIDTH(SMALL_WIDTH)
    ) small_model (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start_small), .clk(clk)
    );

    xosc_counter product_counter (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start_product), .clk(clk),
        .busy(busy_product), .done(done_product), .pass(pass_product), .count(count_product)
    );

    counter_model product_model (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start_product), .clk(clk)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // Drive CLK until a newer clock replaces this one
    task automatic drive_clock(input int generation, input real period, input bit chatter);
        forever begin
            #(period / 2);
            if (generation != clock_generation) return;
            clk = 1'b1;
            if (chatter) begin
                #1.0 clk = 1'b0;
                #1.0 clk = 1'b1;
                #(period / 2 - 2.0);
            end else begin
                #(period / 2);
            end
            if (generation != clock_generation) return;
            clk = 1'b0;
        end
    endtask

    task automatic stop_clock(input logic level);
        clock_generation++;
        clk = level;
    endtask

    task automatic start_clock(input real period, input real phase, input bit chatter);
        stop_clock(1'b0);
        @(posedge ref_clk);
        #(phase);
        fork
            drive_clock(clock_generation, period, chatter);
        join_none
    endtask

    function automatic int unknown_bits(input logic [31:0] value, input int width);
        int bits = 0;
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) bits++;
        return bits;
    endfunction

    function automatic int unknown_outputs();
        return unknown_bits({busy_small, done_small, pass_small, count_small}, SMALL_WIDTH + 3)
             + unknown_bits({busy_product, done_product, pass_product, count_product}, PRODUCT_WIDTH + 3);
    endfunction

    task automatic check_reset(input string moment);
        int bits = unknown_outputs();
        reset_unknown += bits;
        $display("reset %s: %0d unknown output bits", moment, bits);
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("  FAIL: %s", what);
        end
    endtask

    // Run one measurement and compare the counter with the model
    // stop_after counts reference cycles from the start pulse, and a negative value leaves CLK running.
    task automatic measure(input string name, input bit use_product, input bit expected, input int stop_after = -1,
                           input logic stop_level = 1'b0, input int restart_after = -1);
        int limit;
        int waited;
        realtime started;
        bit is_done;
        bit is_pass;
        bit is_busy;
        int got;
        int model_count;
        bit model_pass;

        limit = use_product ? 500_000 + 8 + 1_000 + 16 : SMALL_WAIT + SMALL_SETTLE + SMALL_WINDOW + 16;
        @(negedge ref_clk);
        if (use_product) start_product = 1'b1; else start_small = 1'b1;
        started = $realtime;
        @(negedge ref_clk);
        start_product = 1'b0;
        start_small = 1'b0;
        is_done = use_product ? done_product : done_small;
        is_pass = use_product ? pass_product : pass_small;
        is_busy = use_product ? busy_product : busy_small;
        expect_true(!is_done && !is_pass && is_busy, $sformatf("%s: done and pass must clear and busy rise at start", name));

        // Restart the measurement part way
        if (restart_after >= 0) begin
            repeat (restart_after) @(negedge ref_clk);
            if (use_product) start_product = 1'b1; else start_small = 1'b1;
            @(negedge ref_clk);
            start_product = 1'b0;
            start_small = 1'b0;
        end

        // Silence CLK part way
        if (stop_after >= 0) begin
            repeat (stop_after) @(posedge ref_clk);
            stop_clock(stop_level);
        end

        // Wait a bounded time, since a hung tester is a failure too
        waited = 0;
        while (!(use_product ? done_product : done_small) && waited < limit) begin
            @(negedge ref_clk);
            waited++;
        end
        is_done = use_product ? done_product : done_small;
        is_pass = use_product ? pass_product : pass_small;
        is_busy = use_product ? busy_product : busy_small;
        got = use_product ? count_product : count_small;
        model_count = use_product ? product_model.count : small_model.count;
        model_pass = use_product ? product_model.pass : small_model.pass;

        $display("case %s: count %0d (model %0d), pass %0d (model %0d, expected %0d), done %0.0f cycles after start",
                 name, got, model_count, is_pass, model_pass, expected, ($realtime - started) / REF_PERIOD);
        expect_true(is_done, $sformatf("%s: done never rose", name));
        expect_true(!is_busy, $sformatf("%s: busy stayed high after done", name));
        expect_true(got == model_count, $sformatf("%s: count differs from the model", name));
        expect_true(is_pass == model_pass, $sformatf("%s: pass differs from the model", name));
        expect_true(model_pass == expected, $sformatf("%s: model disagrees with the case", name));
    endtask

    initial begin
        // Reset with no clock, then with ref_clk running
        // rst_n goes from X to 0 at time zero, because a value set in its declaration gives the
        // asynchronous resets no edge and leaves every output unknown until the first clock.
        rst_n = 1'b0;
        #1;
        check_reset("asserted, before the first clocks");
        repeat (3) @(posedge ref_clk);
        #1;
        check_reset("asserted, after three reference clocks");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1;
        check_reset("released");

        // Good crystal at several phases
        start_clock(GOOD_PERIOD, 7.3, 1'b0);
        measure("good clock, phase 7.3 ns", 0, 1);
        start_clock(GOOD_PERIOD, 31.9, 1'b0);
        measure("good clock, phase 31.9 ns", 0, 1);
        start_clock(GOOD_PERIOD, 55.5, 1'b0);
        measure("good clock, phase 55.5 ns", 0, 1);
        start_clock(GOOD_PERIOD, 88.1, 1'b0);
        measure("good clock, phase 88.1 ns", 0, 1);

        // Band edges
        start_clock(SMALL_SPAN / (SMALL_MIN + 1.5), 12.5, 1'b0);
        measure("just inside the low end", 0, 1);
        start_clock(SMALL_SPAN / (SMALL_MIN - 1.5), 43.1, 1'b0);
        measure("just outside the low end", 0, 0);
        start_clock(SMALL_SPAN / (SMALL_MAX - 0.5), 64.7, 1'b0);
        measure("just inside the high end", 0, 1);
        start_clock(SMALL_SPAN / (SMALL_MAX + 1.5), 91.3, 1'b0);
        measure("just outside the high end", 0, 0);

        // Wrong frequencies
        start_clock(2.0 * GOOD_PERIOD, 21.7, 1'b0);
        measure("half rate", 0, 0);
        start_clock(GOOD_PERIOD / 2.0, 5.9, 1'b0);
        measure("second harmonic", 0, 0);
        start_clock(GOOD_PERIOD / 3.0, 77.7, 1'b0);
        measure("third overtone", 0, 0);
        start_clock(REF_PERIOD, 25.3, 1'b0);
        measure("reference rate", 0, 0);
        start_clock(9.7, 3.3, 1'b0);
        measure("fast enough to saturate", 0, 0);

        // Saturate with about 705 edges before the first sample, so the difference lands in the band
        start_clock(0.8487, 0.35, 1'b0);
        measure("saturated count inside the band", 0, 0);
        start_clock(GOOD_PERIOD, 48.2, 1'b1);
        measure("chattering comparator", 0, 0);

        // Dead and stopping crystals
        stop_clock(1'b0);
        measure("dead clock, low", 0, 0);
        stop_clock(1'b1);
        measure("dead clock, high", 0, 0);
        start_clock(GOOD_PERIOD, 17.0, 1'b0);
        measure("clock stops mid-window", 0, 0, SMALL_WAIT + SMALL_SETTLE + SMALL_WINDOW / 2);
        start_clock(GOOD_PERIOD, 17.0, 1'b0);
        measure("clock stops high near the end", 0, 0, SMALL_WAIT + SMALL_SETTLE + SMALL_WINDOW - 20, 1'b1);

        // Late start, restart and stale results
        stop_clock(1'b0);
        fork
            begin
                repeat (SMALL_WAIT / 2) @(posedge ref_clk);
                start_clock(GOOD_PERIOD, 40.0, 1'b0);
            end
        join_none
        measure("clock starts during the wait", 0, 1);
        start_clock(GOOD_PERIOD, 66.6, 1'b0);
        measure("first of two passes", 0, 1);
        start_clock(GOOD_PERIOD, 12.1, 1'b0);
        measure("restart after a pass", 0, 1);
        stop_clock(1'b0);
        measure("dead clock after a pass", 0, 0);
        start_clock(GOOD_PERIOD, 33.3, 1'b0);
        measure("restart mid-window", 0, 1, -1, 1'b0, SMALL_WAIT + SMALL_SETTLE + SMALL_WINDOW / 4);

        // Reset in the middle of a window
        start_clock(GOOD_PERIOD, 29.0, 1'b0);
        @(negedge ref_clk) start_small = 1'b1;
        @(negedge ref_clk) start_small = 1'b0;
        repeat (SMALL_WAIT + SMALL_SETTLE + 50) @(negedge ref_clk);
        rst_n = 1'b0;
        #1;
        check_reset("asserted during a window");
        expect_true(!busy_small && !done_small && !pass_small && count_small == 0, "reset during a window: outputs must clear");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        measure("after a reset during a window", 0, 1);

        // Product parameters: a pass, then the dead crystal of the screen
        start_clock(GOOD_PERIOD, 51.4, 1'b0);
        measure("product, good clock", 1, 1);
        stop_clock(1'b0);
        measure("product, dead clock after a pass", 1, 0);

        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end
endmodule
