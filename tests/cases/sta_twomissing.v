// ----------------------------------------------------------------------------
// sta_twomissing.v  two different kit cells missing, one inside a submodule
// ----------------------------------------------------------------------------
module sta_inner (clk, d, q);
    input  clk, d;
    output q;

    sky130_fd_sc_hd__dfxtp_1 store (.CLK(clk), .D(d), .Q(q));
endmodule

module sta_twomissing (clk, d, q);
    input  clk, d;
    output q;
    wire   turned, held;

    sky130_fd_sc_hd__inv_1   u1 (.A(d), .Y(turned));
    sta_inner                u2 (.clk(clk), .d(turned), .q(held));
    sky130_fd_sc_hd__dfxtp_1 u3 (.CLK(clk), .D(held), .Q(q));
endmodule
