# Tables between their grid points

Written by `reports/offgrid.tcl` from the records of `bin/lagchar offgrid` at commit 68b32e3. For every arc of every cell the sweep runs the arc's own deck at the log midpoint of every grid interval in both axes, the last interval included, and compares each delay and slew with OpenSTA's bilinear interpolation of the written table. A point passes within 5% of the direct value or 2 ps, whichever is larger. A when group is judged against its own side state and a default group against the slowest side state at each point. A miss adds a row or column to its pin pair's grid at the midpoint that most missed points share, at most two on each axis, and the corner is built and judged again. The error is the table's value less the direct one, at each cell's point that used most of its bound.

## Points added to the kit grids

Every corner takes the list of its base from `config/corners.tcl`, so each corner on one base has the same grids.

| base | cell | pins | axis | added | reason |
|---|---|---|---|---|---|
| ss_100C_1v60 | a21oi_2 | B1 to Y | slew (ns) | 1.0574, 2.9789 | signoff arcs at ss read the kit grid 6.3% low between slews 0.63 and 1.77 ns (B1 fall with A1 high) and 5.6% to 8.9% low between 1.77 and 5 ns (B1 rise with A1 and A2 low, B1 fall) |
| ss_100C_1v60 | mux2i_1 | A0 to Y | slew (ns) | 2.9789 | signoff arcs at ss_100C_1v60_nbti10y read the kit grid 6.1% low between slews 1.77 and 5 ns (A0 fall with A1 and S low) |
| ss_100C_1v60 | nor2_1 | A to Y | slew (ns) | 1.0574, 2.9789 | the off-grid check at ss_100C_1v60_nbti10y read the A fall 5.9% to 10.3% low at the midpoints of the kit slews from 0.63 to 5 ns |
| ss_100C_1v60 | nor2_1 | B to Y | slew (ns) | 1.0574, 2.9789 | the off-grid check at ss_100C_1v60_nbti10y read the B fall 6.1% to 17.9% low at the midpoints of the kit slews from 0.63 to 5 ns |
| ss_100C_1v60 | nor2_1 | A to Y | slew (ns) | 0.37532 | off-grid check at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | nor2_1 | B to Y | slew (ns) | 0.37532, 3.8593 | off-grid check at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | nor2_1 | B to Y | load (pF) | 0.00081485, 0.0021642 | off-grid check at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | fa_1 | CIN to COUT | slew (ns) | 0.37532 | off-grid check at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | fa_1 | CIN to COUT | load (pF) | 0.00086124 | off-grid check at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | A1 to Y | slew (ns) | 1.0574, 2.9789 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | A2 to Y | slew (ns) | 1.0574, 2.9789 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | B1 to Y | slew (ns) | 0.37532, 3.8593 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | B1 to Y | load (pF) | 0.0068709, 0.019599 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | mux2i_1 | A0 to Y | slew (ns) | 0.37532, 1.0574 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | mux2i_1 | A0 to Y | load (pF) | 0.00080092 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | mux2i_1 | A1 to Y | slew (ns) | 1.0574, 2.9789 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | mux2i_1 | A1 to Y | load (pF) | 0.00080092, 0.0052729 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | mux2i_1 | S to Y | slew (ns) | 2.9789 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | ebufn_2 | TE_B to Z | slew (ns) | 2.9789 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | clkinv_8 | A to Y | slew (ns) | 1.0574, 2.9789 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | clkinv_8 | A to Y | load (pF) | 0.077211, 0.32586 | midpoint sweep of f358d71 at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | B1 to Y | slew (ns) | 4.3928 | midpoint sweep of f358d71 at ss_100C_1v60 |
| ss_100C_1v60 | fa_1 | CIN to COUT | slew (ns) | 1.0574 | midpoint sweep of f358d71 at ss_100C_1v60 |
| ss_100C_1v60 | fa_1 | A to SUM | slew (ns) | 0.81615, 1.0574 | midpoint sweep of f358d71 at ss_100C_1v60 |
| ss_100C_1v60 | fa_1 | A to SUM | load (pF) | 0.0019451, 0.0025524 | midpoint sweep of f358d71 at ss_100C_1v60 |
| ss_100C_1v60 | a21oi_2 | B1 to Y | slew (ns) | 2.2993 | midpoint sweep of f99350f at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | B1 to Y | load (pF) | 0.0024088 | midpoint sweep of f99350f at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | clkinv_8 | A to Y | slew (ns) | 0.37532, 3.8593 | midpoint sweep of f99350f at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | clkinv_8 | A to Y | load (pF) | 1.3752 | midpoint sweep of f99350f at ss_100C_1v60_nbti10y |
| ss_100C_1v60 | a21oi_2 | B1 to Y | slew (ns) | 4.6866 | midpoint sweep of 8de7dc1 at ss_100C_1v60 |
| tt_025C_1v80 | a21oi_2 | B1 to Y | slew (ns) | 0.46653, 1.0754 | signoff arcs at tt read the kit grid 7.2% low between slews 0.65 and 1.5 ns (B1 fall with A2 high) and 5.1% low between 0.28 and 0.65 ns (B1 fall with A1 high) |
| tt_025C_1v80 | nor2_1 | A to Y | slew (ns) | 0.98799 | off-grid check at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | nor2_1 | B to Y | slew (ns) | 0.42862, 0.98799 | off-grid check at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | nor2_1 | B to Y | load (pF) | 0.0018111 | off-grid check at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | fa_1 | CIN to SUM | slew (ns) | 0.98799 | off-grid check at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | clkinv_8 | A to Y | slew (ns) | 0.98799 | signoff arcs at tt_025C_1v80_rbb0v30 and tt_025C_1v80_rbb0v60 read the A fall to Y rise delay of the kit grid 5.8% and 5.0% low at 1.075 ns (234 and 62 fF), between slews 0.65 and 1.5 ns; the log midpoint of that interval |
| tt_025C_1v80 | a21oi_2 | A1 to Y | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80 and tt_025C_1v80_nbti10y |
| tt_025C_1v80 | a21oi_2 | A2 to Y | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | a21oi_2 | B1 to Y | slew (ns) | 1.2701, 1.3803 | midpoint sweep of f358d71 at tt_025C_1v80 (both) and tt_025C_1v80_nbti10y (the first) |
| tt_025C_1v80 | a21oi_2 | B1 to Y | load (pF) | 0.0050427 | midpoint sweep of f358d71 at tt_025C_1v80 and tt_025C_1v80_nbti10y |
| tt_025C_1v80 | mux2i_1 | A0 to Y | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80, tt_025C_1v80_nbti10y and tt_025C_1v80_rbb0v30 |
| tt_025C_1v80 | mux2i_1 | A1 to Y | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80, tt_025C_1v80_nbti10y and tt_025C_1v80_rbb0v30 |
| tt_025C_1v80 | mux2i_1 | S to Y | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | clkinv_8 | A to Y | slew (ns) | 0.42862, 1.2174 | midpoint sweep of f358d71 at tt_025C_1v80, tt_025C_1v80_nbti10y and tt_025C_1v80_rbb0v30 (the first) and at tt_025C_1v80_nbti10y (the second) |
| tt_025C_1v80 | clkinv_8 | A to Y | load (pF) | 0.050869, 0.19055 | midpoint sweep of f358d71 at all four tt corners |
| tt_025C_1v80 | clkinv_8 | A to Y | slew (ns) | 1.3513, 1.4237 | midpoint sweep of 2d21147 at tt_025C_1v80_nbti10y, where the fall delay bends most at slow slews and small loads (-5.4% at 1.351 ns and 13.6 fF with the points above) |
| tt_025C_1v80 | clkinv_8 | A to Y | load (pF) | 0.01358, 0.71381 | midpoint sweep of 2d21147 at tt_025C_1v80_nbti10y |
| tt_025C_1v80 | fa_1 | B to COUT | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80_rbb0v60 |
| tt_025C_1v80 | fa_1 | CIN to COUT | slew (ns) | 0.98799 | midpoint sweep of f358d71 at tt_025C_1v80_rbb0v60 |

## tt_025C_1v80

1 pass, missed values per pass: 0 of 8168.

| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |
|---|---|---|---|---|---|---|
| nor2_1 | 392 | Y from A cell_fall at 0.4286 ns, 0.02376 pF | -10.81 | -4.57 | 11.81 | yes |
| a21oi_2 | 1456 | Y from B1 when !A1&A2 cell_fall at 0.1859 ns, 0.01271 pF | -4.04 | -4.78 | 4.22 | yes |
| mux2i_1 | 1344 | Y from A0 when A1&!S cell_fall at 0.4286 ns, 0.008832 pF | -7.99 | -4.54 | 8.80 | yes |
| fa_1 | 4176 | SUM from A (default) rise_transition at 0.988 ns, 0.0008067 pF | -1.57 | -3.64 | 2.16 | yes |
| ebufn_2 | 360 | Z from TE_B three_state_disable cell_rise at 0.988 ns, 0.004867 pF | -4.80 | -3.81 | 6.30 | yes |
| clkinv_8 | 440 | Y from A cell_fall at 0.1859 ns, 0.03656 pF | -3.17 | -3.36 | 4.72 | yes |

## ss_100C_1v60

6 passes, missed values per pass: 2 of 10208, 3 of 10400, 5 of 10592, 6 of 10832, 5 of 11072, 0 of 5408.

| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |
|---|---|---|---|---|---|---|
| nor2_1 | 536 | Y from B cell_fall at 2.299 ns, 0.01527 pF | -24.97 | -4.39 | 28.42 | yes |
| a21oi_2 | 2256 | Y from A1 cell_fall at 0.3753 ns, 0.006871 pF | -9.23 | -4.65 | 9.94 | yes |
| mux2i_1 | 1860 | Y from S cell_fall at 1.057 ns, 0.005273 pF | -17.02 | -4.81 | 17.69 | yes |
| fa_1 | 0 | left out | | | | no |
| ebufn_2 | 396 | Z from A cell_rise at 2.979 ns, 0.003536 pF | -30.84 | -4.16 | 37.03 | yes |
| clkinv_8 | 360 | Y from A rise_transition at 0.1332 ns, 0.05387 pF | +3.77 | +4.71 | 4.00 | yes |

Added to fa_1 A to SUM: loads 0.001698, 0.0015865 pF.

Added to fa_1 A to SUM: slews 2.9789, 3.8593 ns.

fa_1 is left out: sky130_fd_sc_hd__fa_1 SUM from A (default) rise_transition at 0.717 ns and 0.001534 pF: table 72.78 ps, ngspice 68.31 ps (+4.47 ps, +6.54%, allowed 3.42 ps).

## tt_025C_1v80_nbti10y

1 pass, missed values per pass: 0 of 8168.

| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |
|---|---|---|---|---|---|---|
| nor2_1 | 392 | Y from B cell_fall at 1.217 ns, 0.004272 pF | -4.77 | -4.93 | 4.84 | yes |
| a21oi_2 | 1456 | Y from B1 when !A1&A2 cell_fall at 0.8365 ns, 0.01271 pF | -6.37 | -4.93 | 6.46 | yes |
| mux2i_1 | 1344 | Y from A0 when A1&!S cell_fall at 0.4286 ns, 0.008832 pF | -8.11 | -4.62 | 8.79 | yes |
| fa_1 | 4176 | COUT from CIN (default) rise_transition at 1.217 ns, 0.005481 pF | -3.47 | -3.23 | 5.38 | yes |
| ebufn_2 | 360 | Z from TE_B three_state_disable cell_rise at 0.988 ns, 0.003612 pF | -5.17 | -4.21 | 6.14 | yes |
| clkinv_8 | 440 | Y from A cell_fall at 0.1859 ns, 0.003625 pF | -1.65 | -3.50 | 2.35 | yes |

## ss_100C_1v60_nbti10y

1 pass, missed values per pass: 0 of 10208.

| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |
|---|---|---|---|---|---|---|
| nor2_1 | 536 | Y from B cell_fall at 4.393 ns, 0.005748 pF | -17.71 | -4.97 | 17.82 | yes |
| a21oi_2 | 2256 | Y from B1 when !A1&!A2 rise_transition at 0.1332 ns, 0.001854 pF | +3.16 | +4.86 | 3.26 | yes |
| mux2i_1 | 1860 | Y from S cell_fall at 1.057 ns, 0.005273 pF | -17.26 | -4.91 | 17.57 | yes |
| fa_1 | 4800 | SUM from CIN when !A&!B cell_rise at 2.979 ns, 0.0008609 pF | -35.27 | -4.84 | 36.40 | yes |
| ebufn_2 | 396 | Z from A cell_rise at 2.979 ns, 0.003536 pF | -32.34 | -4.29 | 37.65 | yes |
| clkinv_8 | 360 | Y from A cell_fall at 2.299 ns, 0.0183 pF | -17.41 | -4.89 | 17.79 | yes |

## tt_025C_1v80_rbb0v30

1 pass, missed values per pass: 0 of 8168.

| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |
|---|---|---|---|---|---|---|
| nor2_1 | 392 | Y from A cell_fall at 0.4286 ns, 0.02376 pF | -10.75 | -4.26 | 12.63 | yes |
| a21oi_2 | 1456 | Y from B1 when !A1&A2 cell_fall at 0.1859 ns, 0.01271 pF | -4.08 | -4.46 | 4.58 | yes |
| mux2i_1 | 1344 | Y from A0 when A1&!S cell_fall at 0.4286 ns, 0.008832 pF | -8.18 | -4.24 | 9.64 | yes |
| fa_1 | 4176 | COUT from CIN (default) rise_transition at 0.01518 ns, 0.002103 pF | -1.57 | -2.92 | 2.69 | yes |
| ebufn_2 | 360 | Z from TE_B three_state_disable cell_rise at 0.988 ns, 0.003612 pF | -5.35 | -3.29 | 8.13 | yes |
| clkinv_8 | 440 | Y from A fall_transition at 0.08067 ns, 0.03656 pF | +1.53 | +3.43 | 2.24 | yes |

## tt_025C_1v80_rbb0v60

1 pass, missed values per pass: 0 of 8168.

| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |
|---|---|---|---|---|---|---|
| nor2_1 | 392 | Y from A cell_fall at 0.4286 ns, 0.02376 pF | -10.58 | -4.00 | 13.24 | yes |
| a21oi_2 | 1456 | Y from B1 when !A1&A2 cell_fall at 0.1859 ns, 0.01271 pF | -4.09 | -4.23 | 4.84 | yes |
| mux2i_1 | 1344 | Y from A0 when A1&!S cell_fall at 0.4286 ns, 0.008832 pF | -8.26 | -4.02 | 10.28 | yes |
| fa_1 | 4176 | SUM from B when !A&!CIN fall_transition at 0.988 ns, 0.0008067 pF | +2.27 | +2.98 | 3.82 | yes |
| ebufn_2 | 360 | Z from TE_B three_state_disable cell_fall at 0.035 ns, 0.003612 pF | +1.81 | +5.95 | 2.00 | yes |
| clkinv_8 | 440 | Y from A fall_transition at 0.08067 ns, 0.03656 pF | +1.62 | +3.55 | 2.28 | yes |
