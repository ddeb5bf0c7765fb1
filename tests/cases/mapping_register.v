// Register with no flip-flop in the library to map it to
module mapping_register (
    input  wire       clk,
    input  wire [3:0] d,
    output reg  [3:0] q
);

    always @(posedge clk)
        q <= d;

endmodule
