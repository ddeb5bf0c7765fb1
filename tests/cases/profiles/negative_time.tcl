# the example profile with a negative stress time
set profile [dict create \
    A 0.0187 \
    gamma 3 \
    Ea 0.13 \
    time_years -10 \
    temperature_c 100 \
    vdd 1.8 \
    rbb 0 \
    state all \
]
