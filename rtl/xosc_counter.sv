// Screen counter

module xosc_counter #(
    // 50 ms at 10 MHz, about four times the model's slowest SCREEN start-up of the bench crystal
    parameter int WAIT_CYCLES   = 500_000,
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 1_000,
    parameter int COUNT_MIN     = 1_576,
    parameter int COUNT_MAX     = 1_608,
    parameter int COUNT_WIDTH   = 12
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   clk,
    output logic                   busy,
    output logic                   done,
    output logic                   pass,
    output logic [COUNT_WIDTH-1:0] count
);

    localparam int LONGEST = (WAIT_CYCLES > WINDOW_CYCLES) ? WAIT_CYCLES : WINDOW_CYCLES;
    localparam int TIMER_MAX = (LONGEST > SETTLE_CYCLES) ? LONGEST : SETTLE_CYCLES;
    localparam int TIMER_WIDTH = $clog2(TIMER_MAX + 1);
    localparam logic [COUNT_WIDTH-1:0] SATURATED = '1;

    // A band that reaches zero would pass a silent CLK on an empty window.
    if (COUNT_MIN < 1 || COUNT_MAX < COUNT_MIN || COUNT_MAX >= 2 ** COUNT_WIDTH - 1)
        $error("xosc_counter: COUNT_MIN..COUNT_MAX must lie in 1..2**COUNT_WIDTH-2");
    if (SETTLE_CYCLES < 4 || WAIT_CYCLES < 1 || WINDOW_CYCLES < 1)
        $error("xosc_counter: WAIT_CYCLES and WINDOW_CYCLES must be positive, SETTLE_CYCLES at least 4");

    typedef enum logic [1:0] {IDLE, WAIT, SETTLE, WINDOW} state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   ref_rst_n;
    logic [1:0]             ref_reset_pipe;
    logic                   clear_n;
    logic [COUNT_WIDTH-1:0] gray_meta;
    logic [COUNT_WIDTH-1:0] gray_sync;
    logic [COUNT_WIDTH-1:0] sampled;
    logic [COUNT_WIDTH-1:0] first;
    logic [COUNT_WIDTH-1:0] difference;

    logic                   clk_rst_n;
    logic [1:0]             clk_reset_pipe;
    logic [COUNT_WIDTH-1:0] binary;
    logic [COUNT_WIDTH-1:0] binary_next;
    logic [COUNT_WIDTH-1:0] gray;

    // Release the reference-domain reset on ref_clk
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_pipe <= 2'b00;
        else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

    assign ref_rst_n = ref_reset_pipe[1];

    // Count CLK edges between clears
    // clear_n asserts the reset of the CLK domain at once, so a silent CLK still reads zero.
    // Its release reaches the counter on the second CLK edge.
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) clk_reset_pipe <= 2'b00;
        else          clk_reset_pipe <= {clk_reset_pipe[0], 1'b1};

    assign clk_rst_n = clk_reset_pipe[1];
    assign binary_next = binary + 1'b1;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else if (binary != SATURATED) begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // Synchronise the Gray count to ref_clk
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    // Decode Gray to binary
    always_comb
        for (int bit_index = 0; bit_index < COUNT_WIDTH; bit_index++)
            sampled[bit_index] = ^(gray_sync >> bit_index);

    assign difference = sampled - first;

    // Sequence the wait, the settling time and the window
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state   <= IDLE;
            timer   <= '0;
            clear_n <= 1'b0;
            first   <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
            count   <= '0;
        end else if (start) begin
            state   <= WAIT;
            timer   <= '0;
            clear_n <= 1'b0;
            done    <= 1'b0;
            pass    <= 1'b0;
            count   <= '0;
        end else begin
            timer <= timer + 1'b1;
            case (state)
                WAIT:
                    if (timer == TIMER_WIDTH'(WAIT_CYCLES - 1)) begin
                        state   <= SETTLE;
                        timer   <= '0;
                        clear_n <= 1'b1;
                    end
                SETTLE:
                    if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state <= WINDOW;
                        timer <= '0;
                        first <= sampled;
                    end
                // A count that saturated can still land in the band after the subtraction, so it never passes.
                WINDOW:
                    if (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
                        state   <= IDLE;
                        timer   <= '0;
                        clear_n <= 1'b0;
                        done    <= 1'b1;
                        count   <= difference;
                        pass    <= difference >= COUNT_WIDTH'(COUNT_MIN) && difference <= COUNT_WIDTH'(COUNT_MAX)
                                   && sampled != SATURATED;
                    end
                default:
                    timer <= '0;
            endcase
        end

    assign busy = state != IDLE;

endmodule
