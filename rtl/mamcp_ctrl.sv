// mamcp start-up sequencer
module mamcp_ctrl #(
    parameter int RUN_DELAY = 2,
    parameter int SET_SAMPLES = 2,
    parameter int CLEAR_SAMPLES = 2
) (
    input  logic clk,
    input  logic pd,
    input  logic rdy,
    input  logic cmp,
    output logic run,
    output logic pg
);

    // The release synchroniser alone takes two clocks, and each filter needs a sample
    if (RUN_DELAY < 2 || SET_SAMPLES < 1 || CLEAR_SAMPLES < 1) begin : g_range
        $error("mamcp_ctrl needs RUN_DELAY of at least 2 and SET_SAMPLES and CLEAR_SAMPLES of at least 1");
    end

    localparam int DelayWidth = $clog2(RUN_DELAY + 1);
    localparam int SampleWidth = $clog2((SET_SAMPLES > CLEAR_SAMPLES ? SET_SAMPLES : CLEAR_SAMPLES) + 1);

    logic clear_n;
    logic [1:0] release_sync;
    logic [1:0] cmp_sync;
    logic [SampleWidth-1:0] samples;
    logic pg_q;

    // Clear while powered down or while the bias is not ready
    assign clear_n = ~pd & rdy;

    // Release the clear on the clock, because it falls at any time
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) release_sync <= '0;
        else release_sync <= {release_sync[0], 1'b1};

    // Start the pump RUN_DELAY clocks after the clear ends
    // The release synchroniser alone counts two clocks, so a counter is built only for a longer delay.
    if (RUN_DELAY > 2) begin : g_delay
        logic [DelayWidth-1:0] delay;

        always_ff @(posedge clk or negedge clear_n)
            if (!clear_n) delay <= '0;
            else if (release_sync[1] && !run) delay <= delay + 1'b1;

        assign run = release_sync[1] && delay == DelayWidth'(RUN_DELAY - 2);
    end else begin : g_release
        assign run = release_sync[1];
    end

    // Synchronise the comparator
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) cmp_sync <= '0;
        else cmp_sync <= {cmp_sync[0], cmp};

    // Filter power-good: set after SET_SAMPLES high samples, clear after CLEAR_SAMPLES low ones
    // The filter is also cleared on each clock before RUN, because at ss_cold a pg_q set at power-up outlived
    // the clear while VIN ramped up.
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            samples <= '0;
            pg_q <= 1'b0;
        end else if (!run) begin
            samples <= '0;
            pg_q <= 1'b0;
        end else if (cmp_sync[1] == pg_q) begin
            samples <= '0;
        end else if (samples == SampleWidth'((pg_q ? CLEAR_SAMPLES : SET_SAMPLES) - 1)) begin
            samples <= '0;
            pg_q <= ~pg_q;
        end else begin
            samples <= samples + 1'b1;
        end

    // Gate power-good with RUN as well as RDY, so that no state from power-up reaches PG
    assign pg = pg_q & rdy & run;

endmodule
