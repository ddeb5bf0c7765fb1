// 4-bit adder whose sum or first operand is selected by sel
module adder_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sel,
    output wire [4:0] y
);

    wire [4:0] sum = a + b;

    assign y = sel ? sum : {1'b0, a};

endmodule
