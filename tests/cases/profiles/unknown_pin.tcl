# the example profile with a stress state on a pin that nor2_1 lacks
set profile [dict create \
    A 0.0187 \
    gamma 3 \
    Ea 0.13 \
    time_years 10 \
    temperature_c 100 \
    vdd 1.8 \
    rbb 0 \
    state {sky130_fd_sc_hd__nor2_1 {A 0 C 0}} \
]
