# Fresh tt_025C_1v80, first slice

Written by `reports/fresh_tt.tcl` from the `make test` run of commit 0df2830 on 2026-12-19 19:26 UTC, on a machine with 8 cores and two ngspice workers.

## Cells and arcs

| cell | timing groups | decks | ngspice CPU s |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate combinational; A2 negative_unate combinational; B1 negative_unate combinational when !A1&!A2; B1 negative_unate combinational when !A1&A2; B1 negative_unate combinational when A1&!A2; B1 negative_unate combinational | 6 | 121.6 |
| sky130_fd_sc_hd__clkinv_8 | A negative_unate combinational | 2 | 76.4 |
| sky130_fd_sc_hd__nor2_1 | A negative_unate combinational; B negative_unate combinational | 3 | 25.8 |

Each cell has one delay deck per arc and side state and one pin capacitance deck.

## Run

| run | decks | cache hits | cache misses | garbled entries | wall s |
|---|---|---|---|---|---|
| first, clean build/ | 11 | 0 | 11 | 0 | 113.6 |
| second, warm cache | 11 | 11 | 0 | 0 | 1.0 |

## Signoff

Verdict: `SIGNOFF OPEN lagchar (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults`

| check | status | items |
|---|---|---|
| lock | pass | 2 |
| logic | pass | 3 |
| liberty | open | 21 |
| arcs | pass | 90 |
| reference | pass | 1 |
| spec | n/a | 0 |
| rebuilt | n/a | 0 |
| goals | n/a | 0 |
| faults | n/a | 0 |

Kit median error at tt_025C_1v80 (signoff `reference`, extracted netlists): 4.88%, against a limit of 10%.

## Own checks

Convergence at the fastest grid point of every arc against a 0.5 ps step: worst difference 0.0010 ps (bound 0.05 ps).

nor2_1 A rise capacitance: 0.00244 pF, and 0.00244 pF with a ramp ten times slower, 0.075% apart (bound 2%).

nor2_1 A fall capacitance: 0.00246 pF, and 0.00246 pF with a ramp ten times slower, 0.006% apart (bound 2%).
