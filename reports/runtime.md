# Runtime

Written by `reports/runtime.tcl` from a run of commit feb9269 on 2026-12-20 16:33 UTC, on a machine with 8 cores and two ngspice workers. The run was `tclsh reports/runtime.tcl -corner tt_025C_1v80 -corner ss_100C_1v60 -corner tt_025C_1v80_nbti10y -corner ss_100C_1v60_nbti10y -build build/bench`.

Each corner was characterised with `bin/lagchar run`, extraction included, from an empty build folder and cache, and the same command was then run again on the warm cache. The times come from one run on one machine, and no limit applies to them.

Model loading is the median CPU time of 3 ngspice runs, on the pool's command line, of a deck that holds only the corner's models and the sky130_fd_sc_hd__nor2_1 netlist and solves nothing.

## tt_025C_1v80

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 9.8 | 9.8 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 68.0 | 68.0 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 34.3 | 34.4 |
| sky130_fd_sc_hd__fa_1 | 19 | 300.2 | 300.6 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 46.3 | 46.4 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 29.5 | 29.5 |
| total | 44 | 488.1 | 488.7 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 258.0 | 5.7 | 252.0 | 44 | 0 |
| warm rerun | 10.4 | 6.3 | 3.9 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 97% |
| model loading, CPU s per deck | 0.26 |
| model loading for 44 decks, share of ngspice CPU | 2.3% |

## ss_100C_1v60

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 14.5 | 14.6 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 94.2 | 94.2 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 65.4 | 65.5 |
| sky130_fd_sc_hd__fa_1 | 19 | 479.1 | 483.7 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 69.3 | 69.6 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 35.1 | 35.2 |
| total | 44 | 757.6 | 762.8 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 397.3 | 7.7 | 389.3 | 44 | 0 |
| warm rerun | 11.5 | 7.4 | 3.8 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 97% |
| model loading, CPU s per deck | 0.33 |
| model loading for 44 decks, share of ngspice CPU | 1.9% |

## tt_025C_1v80_nbti10y

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 7.3 | 7.3 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 68.0 | 68.0 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 29.2 | 29.2 |
| sky130_fd_sc_hd__fa_1 | 19 | 268.5 | 268.7 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 38.5 | 38.5 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 22.3 | 22.4 |
| total | 44 | 433.8 | 434.2 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 231.6 | 5.9 | 225.4 | 44 | 0 |
| warm rerun | 11.6 | 7.5 | 3.7 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 96% |
| model loading, CPU s per deck | 0.25 |
| model loading for 44 decks, share of ngspice CPU | 2.5% |

## ss_100C_1v60_nbti10y

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 10.8 | 10.8 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 82.2 | 82.3 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 55.2 | 55.2 |
| sky130_fd_sc_hd__fa_1 | 19 | 472.9 | 476.5 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 65.8 | 66.0 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 37.5 | 37.7 |
| total | 44 | 724.4 | 728.5 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 379.2 | 6.4 | 372.4 | 44 | 0 |
| warm rerun | 10.1 | 5.6 | 4.0 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 97% |
| model loading, CPU s per deck | 0.30 |
| model loading for 44 decks, share of ngspice CPU | 1.8% |
