# example profile of config/stress.tcl with Ea = 0

# Without the Arrhenius factor the law gives
# 0.0187 * 1.8^3 * 315576000^(1/6) = 0.0187 * 5.832 * 26.093 = 2.846 V
# at Vg = 1.8 V, far past the shifts that the shift-method study compared.
set profile [dict create \
    A 0.0187 \
    gamma 3 \
    Ea 0 \
    n [expr {1.0 / 6}] \
    time_years 10 \
    temperature_c 100 \
    vdd 1.8 \
    rbb 0 \
    state all \
]
