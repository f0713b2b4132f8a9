// ----------------------------------------------------------------------------
// sta_linked.v  two-stage shift register built from the case library only
// ----------------------------------------------------------------------------
module sta_stage (clk, d, q);
    input  clk, d;
    output q;
    wire   held;

    edgestrike_case_ff  flop (.CLK(clk), .D(d), .Q(held));
    edgestrike_case_inv turn (.A(held), .Y(q));
endmodule

module sta_linked (clk, d, q);
    input  clk, d;
    output q;
    wire   middle;

    sta_stage first  (.clk(clk), .d(d), .q(middle));
    sta_stage second (.clk(clk), .d(middle), .q(q));
endmodule
