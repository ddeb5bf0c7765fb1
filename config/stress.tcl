# example NBTI stress profile

# These are example inputs, because the kit carries no ageing data. A is
# chosen for about 50 mV on a pfet stressed at Vg = 1.8 V for 10 years at 100 C:
# A = 0.05 / (1.8^3 * exp(-0.13 / (8.617333e-5 * 373.15)) * 315576000^(1/6))
#   = 0.05 / (5.832 * 0.017547 * 26.093) = 0.018725, used as 0.0187 (49.93 mV)
set profile [dict create \
    A 0.0187 \
    gamma 3 \
    Ea 0.13 \
    n [expr {1.0 / 6}] \
    time_years 10 \
    temperature_c 100 \
    vdd 1.8 \
    rbb 0 \
    state all \
]
