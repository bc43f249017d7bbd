// mamcp_ctrl reset test lane
`timescale 1ns / 1ps

// One sequencer with its own inputs from time zero, clocked as the macro's divider clocks it unless FreeClock is set
module mamcp_ctrl_reset_lane #(
    parameter string Name = "lane",
    parameter bit PdAtZero = 1'b0,
    parameter bit RdyAtZero = 1'b0,
    parameter realtime PdFall = 0.0,
    parameter realtime RdyRise = 0.0,
    parameter realtime PdPulse = 0.0,
    parameter bit FreeClock = 1'b0
) (
    input bit osc,
    output int unknowns,
    output int released_edges
);

    logic pd;
    logic rdy;
    logic cmp;
    bit clk;
    wire run;
    wire pg;
    int osc_edges;

    mamcp_ctrl dut (
        .clk(clk),
        .pd(pd),
        .rdy(rdy),
        .cmp(cmp),
        .run(run),
        .pg(pg)
    );

    // Apply the levels at time zero, then release the clear and pulse pd where asked
    initial begin
        pd = PdAtZero;
        rdy = RdyAtZero;
        cmp = 1'b1;
        fork
            if (PdAtZero) begin
                #(PdFall);
                pd = 1'b0;
            end
            if (!RdyAtZero) begin
                #(RdyRise);
                rdy = 1'b1;
            end
            if (PdPulse > 0.0) begin
                #(PdPulse);
                pd = 1'b1;
                #(200.0);
                pd = 1'b0;
            end
        join
    end

    // Divide the oscillator by eight, first rising four oscillator edges after the clear ends
    always @(posedge osc) osc_edges <= ((pd || !rdy) && !FreeClock) ? 0 : osc_edges + 1;

    always @(osc_edges or pd or rdy) clk = (FreeClock || (!pd && rdy)) && osc_edges % 8 >= 4;

    always @(posedge clk) if (!pd && rdy) released_edges <= released_edges + 1;

    // Count every X or Z seen on an output
    task automatic inspect(string output_name, logic value, string moment);
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN %s: %s is %b %s at %0.3f ns", Name, output_name, value, moment, $realtime);
        end
    endtask

    // Read a changed output alone, because the other one may still be settling in the same time step
    always @(run) inspect("run", run, "after a change");
    always @(pg) inspect("pg", pg, "after a change");

    always @(clk) begin
        inspect("run", run, "at a clock edge");
        inspect("pg", pg, "at a clock edge");
    end

    always @(osc) begin
        inspect("run", run, "at an oscillator edge");
        inspect("pg", pg, "at an oscillator edge");
    end

endmodule
