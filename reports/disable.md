# Disable delay against the hold level

Written by `reports/disable.tcl` from its own ngspice runs of 2026-12-20 15:05 UTC on commit e79ed17 with uncommitted changes, with the extracted netlists in `build`. Each row is one transient of the disable deck with Z held at the given share of the swing from its driven rail, timed from the TE_B 50% point until the current into the hold source has fallen to a tenth of its enabled value. The libraries hold Z at half the swing.

## tt_025C_1v80

Disable from 0 (`Z_TE_B_disable_A0`), smallest load. Delays in ps.

| slew (ns) | 10% | 20% | 50% | 60% | 60% against 50% (ps) | (%) | within 2% or 2 ps |
|---|---|---|---|---|---|---|---|
| 0.01 | 50.23 | 45.65 | 46.66 | 47.38 | +0.72 | +1.5 | yes |
| 0.02305 | 54.84 | 50.25 | 51.33 | 52.05 | +0.71 | +1.4 | yes |
| 0.05313 | 65.91 | 61.32 | 62.33 | 63.00 | +0.67 | +1.1 | yes |
| 0.1225 | 88.63 | 82.24 | 81.07 | 81.50 | +0.43 | +0.5 | yes |
| 0.2823 | 119.25 | 97.93 | 100.32 | 101.22 | +0.90 | +0.9 | yes |
| 0.6507 | 126.80 | 117.11 | 120.91 | 121.74 | +0.82 | +0.7 | yes |
| 1.5 | 125.90 | 117.28 | 121.81 | 122.49 | +0.68 | +0.6 | yes |

Disable from 1 (`Z_TE_B_disable_A1`), smallest load. Delays in ps.

| slew (ns) | 10% | 20% | 50% | 60% | 60% against 50% (ps) | (%) | within 2% or 2 ps |
|---|---|---|---|---|---|---|---|
| 0.01 | 20.50 | 22.23 | 36.15 | 34.58 | -1.57 | -4.3 | yes |
| 0.02305 | 19.99 | 20.57 | 33.74 | 32.86 | -0.88 | -2.6 | yes |
| 0.05313 | 24.21 | 22.52 | 33.02 | 31.70 | -1.32 | -4.0 | yes |
| 0.1225 | 21.74 | 15.81 | 26.43 | 24.59 | -1.84 | -7.0 | yes |
| 0.2823 | 11.35 | 0.82 | 10.37 | 8.21 | -2.15 | -20.8 | no |
| 0.6507 | -7.33 | -27.67 | -23.45 | -26.66 | -3.21 | -13.7 | no |
| 1.5 | -46.48 | -90.33 | -101.24 | -106.97 | -5.74 | -5.7 | no |

## ss_100C_1v60

Disable from 0 (`Z_TE_B_disable_A0`), smallest load. Delays in ps.

| slew (ns) | 10% | 20% | 50% | 60% | 60% against 50% (ps) | (%) | within 2% or 2 ps |
|---|---|---|---|---|---|---|---|
| 0.01 | 81.57 | 73.81 | 75.43 | 75.20 | -0.23 | -0.3 | yes |
| 0.02817 | 88.96 | 81.24 | 82.95 | 82.72 | -0.23 | -0.3 | yes |
| 0.07937 | 110.64 | 102.94 | 104.67 | 104.44 | -0.23 | -0.2 | yes |
| 0.2236 | 168.73 | 157.50 | 154.36 | 153.64 | -0.72 | -0.5 | yes |
| 0.63 | 266.70 | 223.80 | 228.15 | 228.00 | -0.15 | -0.1 | yes |
| 1.775 | 353.55 | 338.67 | 343.34 | 342.97 | -0.36 | -0.1 | yes |
| 5 | 474.85 | 452.77 | 455.98 | 454.98 | -1.00 | -0.2 | yes |

Disable from 1 (`Z_TE_B_disable_A1`), smallest load. Delays in ps.

| slew (ns) | 10% | 20% | 50% | 60% | 60% against 50% (ps) | (%) | within 2% or 2 ps |
|---|---|---|---|---|---|---|---|
| 0.01 | 31.15 | 34.66 | 56.85 | 55.05 | -1.80 | -3.2 | yes |
| 0.02817 | 30.10 | 32.04 | 52.69 | 51.61 | -1.08 | -2.0 | yes |
| 0.07937 | 39.33 | 36.11 | 51.08 | 49.59 | -1.49 | -2.9 | yes |
| 0.2236 | 35.73 | 20.93 | 36.54 | 34.29 | -2.25 | -6.2 | no |
| 0.63 | 13.52 | -17.33 | -9.43 | -12.92 | -3.49 | -37.1 | no |
| 1.775 | -35.99 | -111.85 | -134.78 | -141.46 | -6.68 | -5.0 | no |
| 5 | -168.61 | -372.68 | -488.88 | -505.17 | -16.29 | -3.3 | no |

