# NBTI stress profile of the aged tests

# The law, stress conditions and state are those of config/stress.tcl,
# with about three times its A. We sized A at tt_025C_1v80 on one point per
# delay arc of the six cells (10 ps slew, largest load), with the example
# shifts scaled by 2 to 5. The smallest move of an output rise whose pull-up
# holds a stressed pfet was 14.4% at twice the example shift and 23.5% at
# three times, both on fa_1 A to SUM with B and CIN high, so three times
# keeps 8 points over the 15% that the aged tests ask for. The shift-method
# study checked the gate-series source at this 150 mV as well.
# A = 0.15 / (1.8^3 * exp(-0.13 / (8.617333e-5 * 373.15)) * 315576000^(1/6))
#   = 0.15 / (5.832 * 0.017547 * 26.093) = 0.056175, used as 0.0562 (150.07 mV at Vg = 1.8 V)
set profile [dict create \
    A 0.0562 \
    gamma 3 \
    Ea 0.13 \
    n [expr {1.0 / 6}] \
    time_years 10 \
    temperature_c 100 \
    vdd 1.8 \
    rbb 0 \
    state all \
]
