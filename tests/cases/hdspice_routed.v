module mamcp_ctrl (run,
    clk,
    pd,
    pg,
    rdy,
    cmp);
 output run;
 input clk;
 input pd;
 output pg;
 input rdy;
 input cmp;

 wire clear_n;
 wire \state[0] ;
 wire State_0_;

 sky130_fd_sc_hd__nor2b_1 _20_ (.Y(clear_n),
    .B_N(rdy),
    .A(pd));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.Q(\state[0] ),
    .RESET_B(clear_n),
    .D(cmp),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _21_ (.A(\state[0] ),
    .Y(State_0_));
 sky130_fd_sc_hd__inv_1 _22_ (.A(State_0_),
    .Y(run));
 sky130_fd_sc_hd__conb_1 tie (.HI(pg));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();
endmodule
