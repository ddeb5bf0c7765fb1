# Aged tables between their grid points

Written by `reports/offgrid.tcl` on 2026-12-20 19:46 UTC from the off-grid records of `bin/lagchar run` at commit 1918dbb. For every arc of the judged cells the check runs the arc's delay deck directly at the log midpoint of every grid interval in both axes, the last interval included, and compares each delay and slew with the bilinear interpolation that OpenSTA makes from the written table. A point passes within 5% of the direct value or 2 ps, whichever is larger. A when group is compared with its own side state, and a default group with the slowest side state at each point. A miss adds a whole row or column to its pin pair's grid at the midpoint that the most missed points of the pair share, at most two on each axis, and the check runs again.

The error is the table's value less the direct one, at the point that used most of its bound.

## ss_100C_1v60_nbti10y

The check ran 5 times. Pass 1 judged 4272 values and missed 11, so 3 grid points were added. Pass 2 judged 4392 values and missed 7, so 2 grid points were added. Pass 3 judged 4500 values and missed 2, so 1 grid point was added. Pass 4 judged 4540 values and missed 1, so 1 grid point was added. Pass 5 judged 4580 values and missed 0.

| cell | table | values judged | worst error (ps) | worst error (%) | bound (ps) | at | passes |
|---|---|---|---|---|---|---|---|
| nor2_1 | cell_rise | 134 | -40.80 | -2.81 | 72.63 | Y from B, 2.299 ns, 0.01527 pF | yes |
| nor2_1 | rise_transition | 134 | +3.63 | +4.13 | 4.39 | Y from B, 0.1332 ns, 0.0006383 pF | yes |
| nor2_1 | cell_fall | 134 | -17.71 | -4.97 | 17.82 | Y from B, 4.393 ns, 0.005748 pF | yes |
| nor2_1 | fall_transition | 134 | +4.42 | +3.91 | 5.65 | Y from B, 0.1332 ns, 0.01527 pF | yes |
| fa_1 | cell_rise | 1011 | -35.27 | -4.84 | 36.40 | SUM from CIN when !A&!B, 2.979 ns, 0.0008609 pF | yes |
| fa_1 | rise_transition | 1011 | -2.92 | -4.69 | 3.11 | COUT from CIN (default), 0.01678 ns, 0.0006562 pF | yes |
| fa_1 | cell_fall | 1011 | -70.92 | -3.20 | 110.90 | COUT from CIN when A&!B, 2.979 ns, 0.02249 pF | yes |
| fa_1 | fall_transition | 1011 | +4.24 | +4.26 | 4.98 | COUT from CIN when A&!B, 1.057 ns, 0.0006562 pF | yes |

Grid points added by the check:

| cell | output | related pin | axis | added |
|---|---|---|---|---|
| nor2_1 | Y | A | slew (ns) | 0.37532 |
| nor2_1 | Y | B | slew (ns) | 3.8593, 0.37532 |
| nor2_1 | Y | B | load (pF) | 0.00081485, 0.0021642 |
| fa_1 | COUT | CIN | load (pF) | 0.00086124 |
| fa_1 | COUT | CIN | slew (ns) | 0.37532 |

## tt_025C_1v80_nbti10y

The check ran 4 times. Pass 1 judged 4176 values and missed 17, so 3 grid points were added. Pass 2 judged 4368 values and missed 5, so 1 grid point was added. Pass 3 judged 4392 values and missed 1, so 1 grid point was added. Pass 4 judged 4424 values and missed 0.

| cell | table | values judged | worst error (ps) | worst error (%) | bound (ps) | at | passes |
|---|---|---|---|---|---|---|---|
| nor2_1 | cell_rise | 98 | -2.60 | -1.98 | 6.55 | Y from B, 0.1859 ns, 0.0007679 pF | yes |
| nor2_1 | rise_transition | 98 | +1.62 | +2.63 | 3.07 | Y from B, 0.08067 ns, 0.0007679 pF | yes |
| nor2_1 | cell_fall | 98 | -4.77 | -4.93 | 4.84 | Y from B, 1.217 ns, 0.004272 pF | yes |
| nor2_1 | fall_transition | 98 | +1.93 | +3.61 | 2.67 | Y from B, 0.08067 ns, 0.01007 pF | yes |
| fa_1 | cell_rise | 1008 | -8.32 | -3.13 | 13.28 | SUM from B when !A&!CIN, 0.988 ns, 0.0008067 pF | yes |
| fa_1 | rise_transition | 1008 | -2.67 | -2.60 | 5.15 | COUT from CIN (default), 0.988 ns, 0.005481 pF | yes |
| fa_1 | cell_fall | 1008 | -12.44 | -1.92 | 32.47 | SUM from B when A&!CIN, 0.988 ns, 0.01423 pF | yes |
| fa_1 | fall_transition | 1008 | +3.14 | +3.94 | 3.99 | COUT from B when !A&CIN, 0.988 ns, 0.002103 pF | yes |

Grid points added by the check:

| cell | output | related pin | axis | added |
|---|---|---|---|---|
| nor2_1 | Y | A | slew (ns) | 0.98799 |
| nor2_1 | Y | B | slew (ns) | 0.98799, 0.42862 |
| nor2_1 | Y | B | load (pF) | 0.0018111 |
| fa_1 | SUM | CIN | slew (ns) | 0.98799 |
