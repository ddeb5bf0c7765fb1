# corners of the default run

# Window and step sizing. The window resistance is an upper bound on any
# built cell's output resistance at the corner and sizes the settling time of
# each point (settle_tau time constants after the input ramp). A run stops
# once its output has settled, so its first window is window_start times
# that, and a point that has not settled runs again with its window grown,
# up to window_tries runs.
#
# The step rule sizes each output edge from the devices that drive it, at
# the corner's drive_resistance in ohms per square (W/L) of the nfet or pfet
# network. Those figures are about a 3.5th of the least that the slews of
# our own tables give at the corner, because meas interpolates linearly
# between time points and needs about ten of them in each output time
# constant. The convergence test catches a figure that is too large.
#
# An enable table holds the mean of two starts that a bus shows, each run
# as a deck of its own. After a bus turnaround the disabled output is pulled
# to the opposite rail through bus_resistance for bus_hold (or the settle
# window of its load, where that is longer), released over bus_edge, and the
# enable input starts its ramp bus_gap plus half that ramp later. After a
# long hold the output is held at the opposite rail while ngspice solves the
# DC state (idle). The enable check judges the tables against both starts.
#
# A pin's capacitance is its charge to the delay threshold over the voltage
# to it, with the pin ramped over pincap_slew (40 ns of ramp), so slowly
# that the cell follows its DC state, in pincap_steps steps. Ramps of 20 ns
# and 400 ns gave the clkinv_8 A rise within 0.2% of each other at tt.
#
# A disable holds the output at half the swing, where the output devices stay
# saturated through the turn-off, and ends when the cell's current has fallen
# to a tenth. Its run stops once the current is below half that. A side state
# that drives less than the minimum current cannot be timed that way.
set sizing {
    tstart 20e-12
    settle_tau 4
    intrinsic_capacitance 2e-15
    guard_time 50e-12
    window_start 4
    window_tries 4
    window_growth 4
    slew_steps 25
    pincap_slew 24e-9
    pincap_steps 4000
    disable_hold_fraction 0.5
    disable_current_fraction 0.1
    disable_rest_fraction 0.5
    disable_minimum_current 1e-6
    enable_starts {bus idle}
    bus_hold 1.5e-9
    bus_edge 30e-12
    bus_gap 40e-12
    bus_resistance 5e3
}

set cells {
    sky130_fd_sc_hd__nor2_1
    sky130_fd_sc_hd__a21oi_2
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__fa_1
    sky130_fd_sc_hd__ebufn_2
    sky130_fd_sc_hd__clkinv_8
}

# Points added to the kit grids, each with its reason. Every corner on one
# base takes the same points, so that its tables line up with the base's.
# The points of the midpoint sweep (bin/lagchar offgrid, reports/offgrid.md)
# were added by its runs at the corners named. Points that a run added on
# its way to leaving a cell out are not kept, because they mend no written
# table: at ss_100C_1v60 the sweep leaves fa_1 out, and its SUM from A
# points stay in that run's record alone. A cell of a corner's
# cells_left_out is neither built nor judged there.
set tt_refine {
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {0.4665270 1.0753715}
        "signoff arcs at tt read the kit grid 7.2% low between slews 0.65 and 1.5 ns\
        (B1 fall with A2 high) and 5.1% low between 0.28 and 0.65 ns (B1 fall with A1 high)"}
    {sky130_fd_sc_hd__nor2_1 Y A index_1 {0.9879850707} "off-grid check at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__nor2_1 Y B index_1 {0.4286162702 0.9879850707} "off-grid check at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__nor2_1 Y B index_2 {0.0018110907} "off-grid check at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__fa_1 SUM CIN index_1 {0.9879850707} "off-grid check at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_1 {0.9879851}
        "signoff arcs at tt_025C_1v80_rbb0v30 and tt_025C_1v80_rbb0v60 read the A fall to Y rise delay of\
        the kit grid 5.8% and 5.0% low at 1.075 ns (234 and 62 fF), between slews 0.65 and 1.5 ns; the log\
        midpoint of that interval"}
    {sky130_fd_sc_hd__a21oi_2 Y A1 index_1 {0.9879850707} "midpoint sweep of f358d71 at tt_025C_1v80 and tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y A2 index_1 {0.9879850707} "midpoint sweep of f358d71 at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {1.2700619079 1.3802510141}
        "midpoint sweep of f358d71 at tt_025C_1v80 (both) and tt_025C_1v80_nbti10y (the first)"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_2 {0.0050426969} "midpoint sweep of f358d71 at tt_025C_1v80 and tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__mux2i_1 Y A0 index_1 {0.9879850707}
        "midpoint sweep of f358d71 at tt_025C_1v80, tt_025C_1v80_nbti10y and tt_025C_1v80_rbb0v30"}
    {sky130_fd_sc_hd__mux2i_1 Y A1 index_1 {0.9879850707}
        "midpoint sweep of f358d71 at tt_025C_1v80, tt_025C_1v80_nbti10y and tt_025C_1v80_rbb0v30"}
    {sky130_fd_sc_hd__mux2i_1 Y S index_1 {0.9879850707} "midpoint sweep of f358d71 at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_1 {0.4286162702 1.2173650439}
        "midpoint sweep of f358d71 at tt_025C_1v80, tt_025C_1v80_nbti10y and tt_025C_1v80_rbb0v30\
        (the first) and at tt_025C_1v80_nbti10y (the second)"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_2 {0.0508685757 0.1905527543} "midpoint sweep of f358d71 at all four tt corners"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_1 {1.3513132745 1.4237169353}
        "midpoint sweep of 2d21147 at tt_025C_1v80_nbti10y, where the fall delay bends most at slow slews\
        and small loads (-5.4% at 1.351 ns and 13.6 fF with the points above)"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_2 {0.0135795071 0.7138068655} "midpoint sweep of 2d21147 at tt_025C_1v80_nbti10y"}
    {sky130_fd_sc_hd__fa_1 COUT B index_1 {0.9879850707} "midpoint sweep of f358d71 at tt_025C_1v80_rbb0v60"}
    {sky130_fd_sc_hd__fa_1 COUT CIN index_1 {0.9879850707} "midpoint sweep of f358d71 at tt_025C_1v80_rbb0v60"}
}
set ss_refine {
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {1.0573722 2.9789008}
        "signoff arcs at ss read the kit grid 6.3% low between slews 0.63 and 1.77 ns\
        (B1 fall with A1 high) and 5.6% to 8.9% low between 1.77 and 5 ns (B1 rise with\
        A1 and A2 low, B1 fall)"}
    {sky130_fd_sc_hd__mux2i_1 Y A0 index_1 {2.9789008}
        "signoff arcs at ss_100C_1v60_nbti10y read the kit grid 6.1% low between slews\
        1.77 and 5 ns (A0 fall with A1 and S low)"}
    {sky130_fd_sc_hd__nor2_1 Y A index_1 {1.0573722 2.9789008}
        "the off-grid check at ss_100C_1v60_nbti10y read the A fall 5.9% to 10.3% low at\
        the midpoints of the kit slews from 0.63 to 5 ns"}
    {sky130_fd_sc_hd__nor2_1 Y B index_1 {1.0573722 2.9789008}
        "the off-grid check at ss_100C_1v60_nbti10y read the B fall 6.1% to 17.9% low at\
        the midpoints of the kit slews from 0.63 to 5 ns"}
    {sky130_fd_sc_hd__nor2_1 Y A index_1 {0.3753181175} "off-grid check at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__nor2_1 Y B index_1 {0.3753181175 3.8593398399} "off-grid check at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__nor2_1 Y B index_2 {0.0008148466 0.0021641534} "off-grid check at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__fa_1 COUT CIN index_1 {0.3753181175} "off-grid check at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__fa_1 COUT CIN index_2 {0.0008612375} "off-grid check at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y A1 index_1 {1.0573721596 2.9789008040} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y A2 index_1 {1.0573721596 2.9789008040} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {0.3753181175 3.8593398399} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_2 {0.0068709454 0.0195990529} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__mux2i_1 Y A0 index_1 {0.3753181175 1.0573721596} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__mux2i_1 Y A0 index_2 {0.0008009151} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__mux2i_1 Y A1 index_1 {1.0573721596 2.9789008040} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__mux2i_1 Y A1 index_2 {0.0008009151 0.0052729022} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__mux2i_1 Y S index_1 {2.9789008040} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__ebufn_2 Z TE_B index_1 {2.9789008040} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_1 {1.0573721596 2.9789008040} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_2 {0.0772111544 0.3258561342} "midpoint sweep of f358d71 at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {4.3928008377} "midpoint sweep of f358d71 at ss_100C_1v60"}
    {sky130_fd_sc_hd__fa_1 COUT CIN index_1 {1.0573721596} "midpoint sweep of f358d71 at ss_100C_1v60"}
    {sky130_fd_sc_hd__fa_1 SUM A index_1 {0.8161514706 1.0573721596} "midpoint sweep of f358d71 at ss_100C_1v60"}
    {sky130_fd_sc_hd__fa_1 SUM A index_2 {0.0019451210 0.0025523632} "midpoint sweep of f358d71 at ss_100C_1v60"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {2.2993181104} "midpoint sweep of f99350f at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_2 {0.0024087852} "midpoint sweep of f99350f at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_1 {0.3753181175 3.8593398425} "midpoint sweep of f99350f at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__clkinv_8 Y A index_2 {1.3752193013} "midpoint sweep of f99350f at ss_100C_1v60_nbti10y"}
    {sky130_fd_sc_hd__a21oi_2 Y B1 index_1 {4.6865770226} "midpoint sweep of 8de7dc1 at ss_100C_1v60"}
}

set tt {
    process tt vdd 1.8 temp 25 rbb 0
    base tt_025C_1v80
    window_resistance 20e3
    drive_resistance {nfet 3.2e3 pfet 14e3}
}
set ss {
    process ss vdd 1.6 temp 100 rbb 0
    base ss_100C_1v60
    window_resistance 40e3
    drive_resistance {nfet 5.3e3 pfet 19.6e3}
}
set aged {
    stress config/stress.tcl
    offgrid {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__fa_1}
}

# Every aged and biased corner gets ratio and derate files against its base.
# The run judges the ratios of these cells between grid points, and
# bin/lagchar derate those of every cell the corner writes.
set derated {
    ratio_check {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__clkinv_8}
}

# Cells whose ratios missed 0.01 between grid points in the derate sweep
# (bin/lagchar derate, reports/derate.md), which judges every cell. A run
# that does not judge them leaves them out of the corner's derate file with
# this reason. nor2_1 and clkinv_8, which every run judges, missed as well,
# and fa_1 passed at every corner.
set derate_sweep_aged {
    sky130_fd_sc_hd__a21oi_2 "the derate sweep of a8a2036 missed at Y from B1 when !A1&A2 cell_fall,\
        1.324 ns and 4 fF: ratio 0.8103 against 0.7664 interpolated (-0.0439)"
    sky130_fd_sc_hd__mux2i_1 "the derate sweep of a8a2036 missed at Y from A0 when A1&!S cell_fall,\
        1.217 ns and 0.754 fF: ratio 0.8251 against 0.7481 interpolated (-0.0771)"
    sky130_fd_sc_hd__ebufn_2 "the derate sweep of a8a2036 missed at Z from TE_B three_state_disable cell_fall,\
        0.01518 ns and 3.61 fF: ratio 1.0081 against 1.0193 interpolated (+0.0113)"
}
set derate_sweep_rbb0v30 {
    sky130_fd_sc_hd__a21oi_2 "the derate sweep of a8a2036 missed at Y from B1 when !A1&A2 cell_fall,\
        1.324 ns and 4 fF: ratio 2.2008 against 2.4086 interpolated (+0.2079)"
    sky130_fd_sc_hd__mux2i_1 "the derate sweep of a8a2036 missed at Y from A0 when A1&!S cell_fall,\
        1.217 ns and 0.754 fF: ratio 1.7602 against 1.9860 interpolated (+0.2258)"
    sky130_fd_sc_hd__ebufn_2 "the derate sweep of a8a2036 missed at Z from TE_B three_state_disable cell_fall,\
        0.01518 ns and 4.87 fF: ratio 0.9829 against 0.9706 interpolated (-0.0123)"
}
set derate_sweep_rbb0v60 {
    sky130_fd_sc_hd__a21oi_2 "the derate sweep of a8a2036 missed at Y from B1 when !A1&A2 cell_fall,\
        1.324 ns and 4 fF: ratio 3.1943 against 3.5767 interpolated (+0.3824)"
    sky130_fd_sc_hd__mux2i_1 "the derate sweep of a8a2036 missed at Y from A0 when A1&!S cell_fall,\
        1.217 ns and 0.754 fF: ratio 2.4105 against 2.8338 interpolated (+0.4233)"
    sky130_fd_sc_hd__ebufn_2 "the derate sweep of a8a2036 missed at Z from TE_B three_state_disable cell_fall,\
        0.035 ns and 3.61 fF: ratio 0.9356 against 0.9614 interpolated (+0.0258)"
}
set derate_sweep_cs {
    sky130_fd_sc_hd__a21oi_2 "the derate sweep of a8a2036 missed at Y from B1 when !A1&A2 cell_fall,\
        1.324 ns and 4 fF: ratio 2.0503 against 2.2329 interpolated (+0.1826)"
    sky130_fd_sc_hd__mux2i_1 "the derate sweep of a8a2036 missed at Y from A0 when A1&!S cell_fall,\
        1.217 ns and 0.754 fF: ratio 1.6264 against 1.8176 interpolated (+0.1911)"
    sky130_fd_sc_hd__ebufn_2 "the derate sweep of a8a2036 missed at Z from TE_B three_state_disable cell_fall,\
        0.035 ns and 3.61 fF: ratio 0.8989 against 0.9227 interpolated (+0.0238)"
}

# The ring's own corner ages nor2_1 in the stopped ring's state: the enable
# B high and every output low, so A is low. Only the pfet on A, the top of
# the stack, is stressed then.
#
# The constant-speed corner keeps its bias and runs at the supply that gives
# the 11-stage nor2_1 ring its fresh period at the nominal supply, found by
# bisection when the corner is built (lib/lagchar/ring.tcl). Its vdd here is
# the nominal one.
set corners [dict create \
    tt_025C_1v80 [dict merge $tt [dict create cells $cells refine $tt_refine \
        sample {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__ebufn_2}]] \
    ss_100C_1v60 [dict merge $ss [dict create cells $cells refine $ss_refine \
        left_out "signoff measured a kit median error of 12.2% at ss_100C_1v60, above the 10% limit" \
        cells_left_out {
            sky130_fd_sc_hd__fa_1 "the midpoint sweep of 68b32e3 left it out with two slews and two loads\
                added to SUM from A: the default rise transition read 72.78 ps against 68.31 ps (+6.5%) at\
                0.717 ns and 1.53 fF, where the slowest side state changes between B0 CIN1 and B1 CIN0, whose\
                delays lie within 2 ps and whose transitions differ by 9 ps"
        }]] \
    tt_025C_1v80_nbti10y [dict merge $tt $aged $derated [dict create cells $cells refine $tt_refine \
        derate_left_out $derate_sweep_aged]] \
    ss_100C_1v60_nbti10y [dict merge $ss $aged $derated [dict create cells $cells refine $ss_refine]] \
    tt_025C_1v80_rbb0v30 [dict merge $tt $derated [dict create rbb 0.3 cells $cells refine $tt_refine \
        derate_left_out $derate_sweep_rbb0v30]] \
    tt_025C_1v80_rbb0v60 [dict merge $tt $derated [dict create rbb 0.6 cells $cells refine $tt_refine \
        derate_left_out $derate_sweep_rbb0v60]] \
    ring_tt_025C_1v80_nbti10y [dict merge $tt [dict create cells sky130_fd_sc_hd__nor2_1 refine $tt_refine \
        stress config/stress.tcl stress_state {sky130_fd_sc_hd__nor2_1 {A 0 B 1}}]] \
    tt_025C_rbb0v60_cs [dict merge $tt $derated [dict create rbb 0.6 cells $cells refine $tt_refine constant_speed ring \
        derate_left_out $derate_sweep_cs]] \
]
