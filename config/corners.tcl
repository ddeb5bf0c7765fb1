# corners of the default run

# Window and step sizing. The window resistance is an upper bound on any
# built cell's output resistance at the corner and sizes the settling time of
# each point (settle_tau time constants after the input ramp). The edge
# resistance is a lower bound and sizes the expected output edge for the step
# rule. The settle check and the convergence test catch a wrong bound.
set sizing {
    tstart 20e-12
    settle_tau 6
    intrinsic_capacitance 2e-15
    edge_resistance 1e3
    guard_time 50e-12
    pincap_slew 100e-12
}

set corners {
    tt_025C_1v80 {
        process tt vdd 1.8 temp 25 rbb 0
        base tt_025C_1v80
        window_resistance 20e3
        refine {
            {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {0.4665270 1.0753715}
                "signoff arcs at tt read the kit grid 7.2% low between slews 0.65 and 1.5 ns\
                (B1 fall with A2 high) and 5.1% low between 0.28 and 0.65 ns (B1 fall with A1 high)"}
        }
        cells {
            sky130_fd_sc_hd__nor2_1
            sky130_fd_sc_hd__clkinv_8
            sky130_fd_sc_hd__a21oi_2
        }
    }
}
