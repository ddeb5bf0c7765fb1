# the example profile with A that is not a number
set profile [dict create \
    A 0.0l87 \
    gamma 3 \
    Ea 0.13 \
    time_years 10 \
    temperature_c 100 \
    vdd 1.8 \
    rbb 0 \
    state all \
]
