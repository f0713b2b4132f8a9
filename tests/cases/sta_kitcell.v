// ----------------------------------------------------------------------------
// sta_kitcell.v  two dfxtp_1 flip-flops in a shift pair
// ----------------------------------------------------------------------------
module sta_kitcell (clk, d, q);
    input  clk, d;
    output q;
    wire   middle;

    sky130_fd_sc_hd__dfxtp_1 u1 (.CLK(clk), .D(d), .Q(middle));
    sky130_fd_sc_hd__dfxtp_1 u2 (.CLK(clk), .D(middle), .Q(q));
endmodule
