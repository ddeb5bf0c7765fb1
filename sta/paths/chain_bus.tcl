# Sensitised paths of synth/chain_bus.v: name, start port, end port, and the
# values held on side inputs
set paths {
    {carry_ripple cin cout {a[0] 1 b[0] 0 a[1] 1 b[1] 0 a[2] 1 b[2] 0 a[3] 1 b[3] 0}}
    {sum_direct a[0] sum[0] {b[0] 0 cin 0}}
    {sum_inverted a[1] sum[1] {b[1] 1 a[0] 0 b[0] 0 cin 0}}
    {sum_through_carry a[0] sum[3] {b[0] 1 cin 0 a[1] 1 b[1] 0 a[2] 1 b[2] 0 a[3] 0 b[3] 0}}
    {bus_data data[0] bus {enable_b[0] 0 enable_b[1] 1}}
    {bus_enable enable_b[0] bus {data[0] 1 enable_b[1] 1}}
}
