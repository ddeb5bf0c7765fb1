# Sensitised paths of synth/adder_mux.v as Yosys maps it: name, start port,
# end port, and the values held on side inputs
set paths {
    {carry_out a[0] y[4] {sel 1 b[0] 1 a[1] 1 b[1] 0 a[2] 1 b[2] 0 a[3] 1 b[3] 0}}
    {carry_middle a[1] y[4] {sel 1 a[0] 0 b[0] 0 b[1] 1 a[2] 0 b[2] 1 a[3] 0 b[3] 1}}
    {sum_bit a[2] y[2] {sel 1 a[0] 0 b[0] 0 a[1] 0 b[1] 0 b[2] 0 a[3] 0 b[3] 0}}
    {select sel y[3] {a[0] 0 b[0] 0 a[1] 0 b[1] 0 a[2] 0 b[2] 0 a[3] 0 b[3] 1}}
    {operand a[3] y[3] {sel 0 a[0] 0 b[0] 0 a[1] 0 b[1] 0 a[2] 0 b[2] 0 b[3] 0}}
}
