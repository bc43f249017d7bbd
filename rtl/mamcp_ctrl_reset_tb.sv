// mamcp_ctrl reset test
`timescale 1ns / 1ps

module mamcp_ctrl_reset_tb;

    // Oscillator at 41 MHz
    localparam realtime OscPeriod = 1000.0 / 41.0;
    localparam realtime Length = 5000.0;
    localparam int MinimumEdges = 12;

    bit osc;
    int unknowns[5];
    int released_edges[5];

    always #(OscPeriod / 2) osc = ~osc;

    mamcp_ctrl_reset_lane #(
        .Name("pd low, rdy rising late"),
        .RdyRise(1234.5)
    ) late_rdy (
        .osc(osc),
        .unknowns(unknowns[0]),
        .released_edges(released_edges[0])
    );

    mamcp_ctrl_reset_lane #(
        .Name("pd low, rdy rising late, clock free"),
        .RdyRise(1234.5),
        .FreeClock(1'b1)
    ) late_rdy_free_clock (
        .osc(osc),
        .unknowns(unknowns[1]),
        .released_edges(released_edges[1])
    );

    mamcp_ctrl_reset_lane #(
        .Name("pd high, rdy high"),
        .PdAtZero(1'b1),
        .RdyAtZero(1'b1),
        .PdFall(987.6),
        .PdPulse(3000.0)
    ) pd_high (
        .osc(osc),
        .unknowns(unknowns[2]),
        .released_edges(released_edges[2])
    );

    mamcp_ctrl_reset_lane #(
        .Name("pd high, rdy low"),
        .PdAtZero(1'b1),
        .PdFall(600.0),
        .RdyRise(1500.0)
    ) pd_high_rdy_low (
        .osc(osc),
        .unknowns(unknowns[3]),
        .released_edges(released_edges[3])
    );

    mamcp_ctrl_reset_lane #(
        .Name("pd high, rdy low, clock free"),
        .PdAtZero(1'b1),
        .PdFall(1500.0),
        .RdyRise(600.0),
        .FreeClock(1'b1)
    ) pd_high_rdy_low_free_clock (
        .osc(osc),
        .unknowns(unknowns[4]),
        .released_edges(released_edges[4])
    );

    initial begin
        $display("mamcp_ctrl reset test, five lanes from time zero");
        #(Length);
        $display("lanes: run %b%b%b%b%b, pg %b%b%b%b%b at the end", late_rdy.run, late_rdy_free_clock.run,
                 pd_high.run, pd_high_rdy_low.run, pd_high_rdy_low_free_clock.run, late_rdy.pg,
                 late_rdy_free_clock.pg, pd_high.pg, pd_high_rdy_low.pg, pd_high_rdy_low_free_clock.pg);

        // Stop without a figure if a lane was clocked too little out of its clear to start the pump
        foreach (released_edges[lane])
            if (released_edges[lane] < MinimumEdges)
                $fatal(1, "lane %0d had %0d clock edges out of its clear, so the reset test is void", lane,
                       released_edges[lane]);

        $display("unknown_outputs = %0d", unknowns[0] + unknowns[1] + unknowns[2] + unknowns[3] + unknowns[4]);
        $finish;
    end

endmodule
