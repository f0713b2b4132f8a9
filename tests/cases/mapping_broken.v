// ----------------------------------------------------------------------------
// mapping_broken.v  counter with a port list that does not parse
// ----------------------------------------------------------------------------
module counter4 (
    input  wire       clk;
    output reg  [3:0] count
);

    always @(posedge clk)
        count <= count + 4'd1;

endmodule
