// mamcp_ctrl testbench
`timescale 1ns / 1ps

module mamcp_ctrl_tb;

    localparam int RunDelay = 2;
    localparam int SetSamples = 2;
    localparam int ClearSamples = 2;
    localparam int RandomCycles = 100000;
    localparam int ReportedFailures = 20;

    // Clock of 41 MHz divided by eight
    localparam realtime Period = 8000.0 / 41.0;
    localparam realtime Settle = 5.0;
    localparam realtime NearEdge = 1.0;

    bit clk;
    bit clock_on;
    // The model reads the clear on the clock, as the sequencer does not
    /* verilator lint_off SYNCASYNCNET */
    logic pd;
    logic rdy;
    /* verilator lint_on SYNCASYNCNET */
    logic cmp;
    wire run;
    wire pg;

    mamcp_ctrl dut (
        .clk(clk),
        .pd(pd),
        .rdy(rdy),
        .cmp(cmp),
        .run(run),
        .pg(pg)
    );

    // Free-running clock, held low while clock_on is low
    always begin
        #(Period / 2);
        clk = clock_on ? ~clk : 1'b0;
    end

    // Reference model
    int edges_since_clear;
    int high_samples;
    int low_samples;
    logic model_run;
    logic model_good;
    logic [1:0] model_sync;
    int filtered_highs;
    int filtered_lows;

    wire model_pg = model_good & rdy;

    function automatic void model_reset();
        edges_since_clear = 0;
        high_samples = 0;
        low_samples = 0;
        model_run = 1'b0;
        model_good = 1'b0;
        model_sync = 2'b00;
    endfunction

    function automatic void model_clock();
        if (pd || !rdy) return;
        if (model_run) begin
            if (model_sync[1] && model_good && low_samples > 0 && low_samples < ClearSamples) filtered_lows++;
            if (!model_sync[1] && !model_good && high_samples > 0 && high_samples < SetSamples) filtered_highs++;
            if (model_sync[1]) begin
                high_samples++;
                low_samples = 0;
            end else begin
                low_samples++;
                high_samples = 0;
            end
            if (!model_good && high_samples >= SetSamples) model_good = 1'b1;
            if (model_good && low_samples >= ClearSamples) model_good = 1'b0;
        end
        model_sync = {model_sync[0], cmp};
        edges_since_clear++;
        if (edges_since_clear >= RunDelay) model_run = 1'b1;
    endfunction

    // Comparison with the model
    string case_name = "power-up";
    int failures;
    int checks;

    task automatic compare(string moment);
        checks++;
        if (run !== model_run || pg !== model_pg) begin
            failures++;
            if (failures <= ReportedFailures)
                $display("FAIL %s, %s at %0.3f ns: run %b (model %b), pg %b (model %b)", case_name, moment,
                         $realtime, run, model_run, pg, model_pg);
        end
    endtask

    task automatic compare_later(string moment);
        fork
            begin
                #(Settle);
                compare(moment);
            end
        join_none
    endtask

    // Step the model on every rising edge, after reading the outputs that the edge leaves behind
    always @(posedge clk) begin
        compare("before the edge");
        model_clock();
        compare_later("after the edge");
    end

    always @(pd or rdy) begin
        if (pd || !rdy) model_reset();
        compare_later("after pd or rdy");
    end

    always @(cmp) compare_later("after cmp");

    // Stimulus helpers
    task automatic begin_case(string name);
        case_name = name;
        $display("case %s", name);
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for a rising edge and then a quarter period, clear of both edges
    task automatic mid_cycle();
        @(posedge clk);
        #(Period / 4);
    endtask

    task automatic expect_flag(string what, logic value, logic expected);
        checks++;
        if (value !== expected) begin
            failures++;
            if (failures <= ReportedFailures)
                $display("FAIL %s: %s is %b, expected %b at %0.3f ns", case_name, what, value, expected, $realtime);
        end
    endtask

    // Count rising edges until a flag rises, reading it a settle time after each edge
    task automatic expect_rise_on_edge(string what, int expected);
        int count;
        count = 0;
        while (count < expected + 4) begin
            @(posedge clk);
            count++;
            #(Settle);
            if ((what == "run" ? run : pg) === 1'b1) break;
        end
        checks++;
        if (count != expected) begin
            failures++;
            if (failures <= ReportedFailures)
                $display("FAIL %s: %s rose on edge %0d, expected edge %0d", case_name, what, count, expected);
        end
    endtask

    // Bring the pump up from a clear released mid-cycle, with cmp high, until pg is set
    task automatic start_up();
        mid_cycle();
        cmp = 1'b1;
        pd = 1'b0;
        rdy = 1'b1;
        cycles(RunDelay + SetSamples + 2);
        #(Period / 4);
    endtask

    task automatic power_down();
        mid_cycle();
        pd = 1'b1;
        cycles(2);
    endtask

    // Directed cases
    task automatic clear_holds();
        begin_case("clear holds");
        mid_cycle();
        cmp = 1'b1;
        cycles(8);
        mid_cycle();
        pd = 1'b0;
        cycles(8);
        mid_cycle();
        pd = 1'b1;
        rdy = 1'b1;
        cycles(8);
        expect_flag("run", run, 1'b0);
        expect_flag("pg", pg, 1'b0);
    endtask

    task automatic run_delay();
        begin_case("run delay");
        mid_cycle();
        cmp = 1'b0;
        pd = 1'b0;
        expect_rise_on_edge("run", RunDelay);
        cycles(10);
        expect_flag("run", run, 1'b1);
        expect_flag("pg", pg, 1'b0);
    endtask

    task automatic pg_set();
        begin_case("pg set");
        mid_cycle();
        cmp = 1'b1;
        expect_rise_on_edge("pg", 2 + SetSamples);
        cycles(4);
    endtask

    task automatic pg_clear();
        begin_case("pg clear");
        mid_cycle();
        cmp = 1'b0;
        cycles(1 + ClearSamples);
        #(Settle);
        expect_flag("pg before the last low sample", pg, 1'b1);
        @(posedge clk);
        #(Settle);
        expect_flag("pg after the last low sample", pg, 1'b0);
        cycles(4);
    endtask

    // A run of cmp at level one sample shorter than the count that would flip pg, which must leave pg alone
    task automatic short_run(string name, logic level, int count);
        logic pg_before;
        begin_case(name);
        mid_cycle();
        pg_before = pg;
        cmp = level;
        cycles(count - 1);
        #(Period / 4);
        cmp = !level;
        cycles(count + 4);
        expect_flag("pg", pg, pg_before);
    endtask

    task automatic samples_before_run();
        begin_case("cmp high before run");
        mid_cycle();
        pd = 1'b1;
        cmp = 1'b1;
        cycles(3);
        mid_cycle();
        pd = 1'b0;
        expect_rise_on_edge("pg", RunDelay + SetSamples);
        cycles(4);
    endtask

    // Clear the sequencer by PD high or by RDY low, and release it
    task automatic clear(bit by_rdy, bit active);
        if (by_rdy) rdy = !active;
        else pd = active;
    endtask

    task automatic clear_during_run(string name, bit by_rdy);
        begin_case(name);
        start_up();
        expect_flag("pg", pg, 1'b1);
        clear(by_rdy, 1'b1);
        #(Settle);
        expect_flag("run", run, 1'b0);
        expect_flag("pg", pg, 1'b0);
        cycles(3);
        mid_cycle();
        clear(by_rdy, 1'b0);
        expect_rise_on_edge("run", RunDelay);
        cycles(SetSamples + 2);
    endtask

    task automatic short_pd_pulse();
        begin_case("short pd pulse between edges");
        mid_cycle();
        pd = 1'b1;
        #(Period / 4);
        pd = 1'b0;
        expect_rise_on_edge("run", RunDelay);
        cycles(SetSamples + 2);
    endtask

    // Release the clear at a time after a rising edge, for example just before or just after one
    task automatic release_at(string name, bit by_rdy, realtime after_edge);
        begin_case(name);
        mid_cycle();
        clear(by_rdy, 1'b1);
        cycles(2);
        // Every caller passes a delay above zero
        /* verilator lint_off ZERODLY */
        #(after_edge);
        /* verilator lint_on ZERODLY */
        clear(by_rdy, 1'b0);
        expect_rise_on_edge("run", RunDelay);
        cycles(SetSamples + 2);
    endtask

    // Hold the clock low through a clear, as the divider does, and start it a little after the release
    task automatic clock_stopped_in_clear();
        begin_case("clock stopped in the clear");
        power_down();
        clock_on = 1'b0;
        #(3 * Period);
        pd = 1'b0;
        #(Period / 4);
        clock_on = 1'b1;
        expect_rise_on_edge("run", RunDelay);
        cycles(SetSamples + 2);
        expect_flag("pg", pg, 1'b1);
    endtask

    // Seeded random run
    localparam int Seed = 1;

    // Lint does not count the seed argument of $random as a read
    /* verilator lint_off UNUSEDSIGNAL */
    int seed = Seed;
    /* verilator lint_on UNUSEDSIGNAL */

    function automatic logic chance(int percent);
        return $unsigned($random(seed)) % 100 < percent;
    endfunction

    function automatic realtime pick(realtime low, realtime high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000) / 1000.0;
    endfunction

    // Each input changes in its own window of the cycle, so that changes stay a settle time apart.
    // Only releases of the clear come near an edge, because they leave the outputs as they are.
    task automatic random_cycle();
        logic pd_next;
        logic rdy_next;
        logic cmp_next;
        realtime pd_at;
        realtime rdy_at;
        realtime cmp_at;

        pd_next = pd ? !chance(30) : chance(2);
        rdy_next = rdy ? !chance(2) : chance(30);
        cmp_next = chance(35) ? !cmp : cmp;
        pd_at = (!pd_next && chance(50)) ? NearEdge : pick(8.0, 34.0);
        rdy_at = (rdy_next && chance(50)) ? Period - NearEdge : pick(40.0, 66.0);
        cmp_at = pick(72.0, 100.0);

        // Every delay is picked above zero
        /* verilator lint_off ZERODLY */
        fork
            if (pd_next != pd) begin
                #(pd_at);
                pd = pd_next;
            end
            if (rdy_next != rdy) begin
                #(rdy_at);
                rdy = rdy_next;
            end
            if (cmp_next != cmp) begin
                #(cmp_at);
                cmp = cmp_next;
            end
        join
        /* verilator lint_on ZERODLY */
    endtask

    int run_rises;
    int pg_rises;
    always @(posedge run) run_rises <= run_rises + 1;
    always @(posedge pg) pg_rises <= pg_rises + 1;

    task automatic random_run();
        int run_rises_before;
        int pg_rises_before;
        begin_case("random");
        run_rises_before = run_rises;
        pg_rises_before = pg_rises;
        repeat (RandomCycles) begin
            @(posedge clk);
            random_cycle();
        end
        $display("random: %0d cycles from seed %0d, run rose %0d times, pg rose %0d times", RandomCycles, Seed,
                 run_rises - run_rises_before, pg_rises - pg_rises_before);
    endtask

    initial begin
        clock_on = 1'b1;
        pd = 1'b1;
        rdy = 1'b0;
        cmp = 1'b0;
        model_reset();
        $display("mamcp_ctrl testbench, RUN_DELAY %0d, SET_SAMPLES %0d, CLEAR_SAMPLES %0d", RunDelay, SetSamples,
                 ClearSamples);
        cycles(3);

        clear_holds();
        run_delay();
        short_run("high glitch shorter than the set count", 1'b1, SetSamples);
        pg_set();
        short_run("low drop shorter than the clear count", 1'b0, ClearSamples);
        pg_clear();
        short_run("high glitch shorter than the set count", 1'b1, SetSamples);
        samples_before_run();
        clear_during_run("pd during run", 1'b0);
        short_pd_pulse();
        clear_during_run("rdy falls during run", 1'b1);
        release_at("clear released just before an edge", 1'b0, Period - NearEdge);
        release_at("clear released just after an edge", 1'b0, NearEdge);
        release_at("rdy rises just before an edge", 1'b1, Period - NearEdge);
        release_at("rdy rises just after an edge", 1'b1, NearEdge);
        clock_stopped_in_clear();
        random_run();

        $display("filtered: %0d high runs shorter than the set count, %0d low runs shorter than the clear count",
                 filtered_highs, filtered_lows);
        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
