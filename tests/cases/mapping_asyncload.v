// ----------------------------------------------------------------------------
// mapping_asyncload.v  register with an asynchronous load value
// ----------------------------------------------------------------------------
module mapping_asyncload (
    input  wire       clk,
    input  wire       load,
    input  wire [3:0] value,
    input  wire [3:0] data,
    output reg  [3:0] q
);

    always @(posedge clk or posedge load)
        if (load)
            q <= value;
        else
            q <= data;

endmodule
