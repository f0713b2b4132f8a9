// ----------------------------------------------------------------------------
// sta_dfxtp.v  case cells plus two kit flip-flops that no case library defines
// ----------------------------------------------------------------------------
module sta_dfxtp (clk, d, q);
    input  clk, d;
    output q;
    wire   first, second, turned;

    edgestrike_case_ff         u0 (.CLK(clk), .D(d), .Q(first));
    sky130_fd_sc_hd__dfxtp_1   u1 (.CLK(clk), .D(first), .Q(second));
    sky130_fd_sc_hd__dfxtp_1   u2 (.CLK(clk), .D(turned), .Q(q));
    edgestrike_case_inv        u3 (.A(second), .Y(turned));
endmodule
