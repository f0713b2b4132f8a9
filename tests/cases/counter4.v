// ----------------------------------------------------------------------------
// counter4.v  four-bit counter with enable for library mapping
// ----------------------------------------------------------------------------
module counter4 (
    input  wire       clk,
    input  wire       reset,
    input  wire       enable,
    output reg  [3:0] count
);

    always @(posedge clk)
        if (reset)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

endmodule
