// Four fa_1 on a ripple chain and two ebufn_2 on one bus, for the derated
// path checks, because ABC maps neither cell into the adder and mux
module chain_bus (a, b, cin, sum, cout, data, enable_b, bus);
    input  [3:0] a;
    input  [3:0] b;
    input        cin;
    output [3:0] sum;
    output       cout;
    input  [1:0] data;
    input  [1:0] enable_b;
    output       bus;

    wire [2:0] carry;

    sky130_fd_sc_hd__fa_1 bit0 (.A(a[0]), .B(b[0]), .CIN(cin),      .SUM(sum[0]), .COUT(carry[0]));
    sky130_fd_sc_hd__fa_1 bit1 (.A(a[1]), .B(b[1]), .CIN(carry[0]), .SUM(sum[1]), .COUT(carry[1]));
    sky130_fd_sc_hd__fa_1 bit2 (.A(a[2]), .B(b[2]), .CIN(carry[1]), .SUM(sum[2]), .COUT(carry[2]));
    sky130_fd_sc_hd__fa_1 bit3 (.A(a[3]), .B(b[3]), .CIN(carry[2]), .SUM(sum[3]), .COUT(cout));

    sky130_fd_sc_hd__ebufn_2 drive0 (.A(data[0]), .TE_B(enable_b[0]), .Z(bus));
    sky130_fd_sc_hd__ebufn_2 drive1 (.A(data[1]), .TE_B(enable_b[1]), .Z(bus));

endmodule
