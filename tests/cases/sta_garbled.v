// ----------------------------------------------------------------------------
// sta_garbled.v  netlist with a port list that does not parse
// ----------------------------------------------------------------------------
module sta_garbled (clk, d; q);
    input  clk, d;
    output q;

    edgestrike_case_ff u0 (.CLK(clk), .D(d), .Q(q));
endmodule
