# Runtime

Written by `reports/runtime.tcl` from a run of commit f392f24 on 2026-12-20 14:16 UTC, on a machine with 8 cores and two ngspice workers. The run was `tclsh reports/runtime.tcl -corner tt_025C_1v80 -corner ss_100C_1v60 -build build/bench`.

Each corner was characterised with `bin/lagchar run`, extraction included, from an empty build folder and cache, and the same command was then run again on the warm cache. The times come from one run on one machine, and no limit applies to them.

Model loading is the median CPU time of 3 ngspice runs, on the pool's command line, of a deck that holds only the corner's models and the sky130_fd_sc_hd__nor2_1 netlist and solves nothing.

## tt_025C_1v80

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 7.0 | 7.1 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 65.6 | 65.6 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 37.8 | 37.9 |
| sky130_fd_sc_hd__fa_1 | 19 | 263.3 | 264.0 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 34.9 | 34.9 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 29.1 | 29.1 |
| total | 44 | 437.7 | 438.6 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 233.7 | 7.2 | 226.0 | 44 | 0 |
| warm rerun | 8.5 | 5.0 | 3.2 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 97% |
| model loading, CPU s per deck | 0.23 |
| model loading for 44 decks, share of ngspice CPU | 2.3% |

## ss_100C_1v60

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 8.2 | 8.2 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 49.7 | 49.7 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 35.7 | 35.7 |
| sky130_fd_sc_hd__fa_1 | 19 | 398.3 | 405.4 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 52.5 | 52.7 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 27.9 | 28.0 |
| total | 44 | 572.2 | 579.7 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 299.2 | 4.6 | 294.4 | 44 | 0 |
| warm rerun | 8.3 | 5.2 | 2.8 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 97% |
| model loading, CPU s per deck | 0.22 |
| model loading for 44 decks, share of ngspice CPU | 1.7% |
