# Runtime

Written by `reports/runtime.tcl` from a run of commit 777626d on 2026-12-21 08:03 UTC, on a machine with 8 cores and two ngspice workers. The run was `tclsh reports/runtime.tcl -corner tt_025C_1v80 -build build/bench`.

Each corner was characterised with `bin/lagchar run`, extraction included, from an empty build folder and cache, and the same command was then run again on the warm cache. The times come from one run on one machine, and no limit applies to them.

Model loading is the median CPU time of 3 ngspice runs, on the pool's command line, of a deck that holds only the corner's models and the sky130_fd_sc_hd__nor2_1 netlist and solves nothing.

The config also has `ss_100C_1v60`, `tt_025C_1v80_nbti10y`, `ss_100C_1v60_nbti10y`, `tt_025C_1v80_rbb0v30`, `tt_025C_1v80_rbb0v60`, which were not run.

## tt_025C_1v80

| cell | decks | ngspice CPU s | deck wall s |
|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | 3 | 8.2 | 8.5 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 66.6 | 67.5 |
| sky130_fd_sc_hd__mux2i_1 | 7 | 32.4 | 32.9 |
| sky130_fd_sc_hd__fa_1 | 19 | 252.4 | 253.7 |
| sky130_fd_sc_hd__ebufn_2 | 7 | 51.6 | 51.8 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 41.1 | 41.2 |
| total | 44 | 452.4 | 455.6 |

| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |
|---|---|---|---|---|---|
| cold, empty build folder | 240.3 | 5.3 | 234.3 | 44 | 0 |
| warm rerun | 5.7 | 1.7 | 3.4 | 0 | 44 |

| figure | value |
|---|---|
| use of the two workers, ngspice CPU over twice the characterisation wall | 97% |
| model loading, CPU s per deck | 0.27 |
| model loading for 44 decks, share of ngspice CPU | 2.6% |
