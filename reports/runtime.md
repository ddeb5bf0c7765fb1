# Runtime

Written by `reports/runtime.tcl` from a run of commit e44ad86 with uncommitted changes on 2026-12-20 11:24 UTC, on a machine with 8 cores and two ngspice workers. The run was `tclsh reports/runtime.tcl -corner tt_025C_1v80 -corner ss_100C_1v60 -build build/bench`.

Each corner was characterised with `bin/lagchar run`, extraction included, from an empty build folder and cache, and the same command was then run again on the warm cache. The times come from one run on one machine, and no limit applies to them.

Model loading is the median CPU time of 3 ngspice runs, on the pool's command line, of a deck that holds only the corner's models and the sky130_fd_sc_hd__nor2_1 netlist and solves nothing.

## tt_025C_1v80

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 6.0 | 6.0 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 44.9 | 45.3 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 25.3 | 25.5 |
| sky130_fd_sc_hd__fa_1 | 19 | 232.4 | 234.4 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 51.9 | 52.7 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 33.8 | 34.4 |
| total | 44 | 394.4 | 398.3 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 209.4 | 4.5 | 204.8 | 44 | 0 |
| warm rerun | 9.6 | 5.4 | 3.9 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 96% |
| model loading, CPU s per deck | 0.40 |
| model loading for 44 decks, share of ngspice CPU | 4.5% |

## ss_100C_1v60

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 69.5 | 70.6 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 322.2 | 323.0 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 204.1 | 204.8 |
| sky130_fd_sc_hd__fa_1 | 19 | 2283.8 | 2289.2 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 958.0 | 960.0 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 459.0 | 459.4 |
| total | 44 | 4296.6 | 4306.9 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 2373.9 | 6.9 | 2366.7 | 44 | 0 |
| warm rerun | 9.4 | 5.9 | 3.2 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 91% |
| model loading, CPU s per deck | 0.21 |
| model loading for 44 decks, share of ngspice CPU | 0.2% |
