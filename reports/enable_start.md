# Enable tables against both starts

Written by `reports/enable_start.tcl` from the enable check records of the run of dc7c352. Each enable table holds the mean of its starts (bus and idle). The check runs both starts, the bus turnaround (bus) and the DC state after a long hold (idle), at the log midpoints of every table's grid and at its four corners, and allows 10% or 4 ps. Each entry gives the error of the table against that start and the share of the allowed error it uses, and the spread is the DC state less the turnaround where they differ most. Loads are in fF.

| corner | table | against bus | against idle | spread |
|---|---|---|---|---|
| ss_100C_1v60_nbti10y | ebufn_2 cell_fall | -2.15% (0.21) at 1.057 ns, 9.678 fF | -3.83% (0.38) at 1.057 ns, 3.536 fF | +26.60 ps (+1.9%) at 5 ns, 3.105 fF |
| ss_100C_1v60_nbti10y | ebufn_2 cell_rise | +3.80% (0.38) at 5 ns, 3.105 fF | -5.34% (0.53) at 1.057 ns, 3.536 fF | +82.68 ps (+7.6%) at 5 ns, 3.105 fF |
| ss_100C_1v60_nbti10y | ebufn_2 fall_transition | -3.60% (0.36) at 3.859 ns, 3.536 fF | +3.54% (0.35) at 5 ns, 3.105 fF | -8.58 ps (-6.6%) at 5 ns, 3.105 fF |
| ss_100C_1v60_nbti10y | ebufn_2 rise_transition | -6.63% (0.66) at 5 ns, 3.105 fF | +7.65% (0.76) at 5 ns, 3.105 fF | -87.44 ps (-13.3%) at 5 ns, 3.105 fF |
| tt_025C_1v80 | ebufn_2 cell_fall | +1.61% (0.16) at 0.01518 ns, 3.612 fF | -2.69% (0.27) at 0.4286 ns, 3.612 fF | +8.59 ps (+1.8%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80 | ebufn_2 cell_rise | +2.59% (0.26) at 1.5 ns, 3.254 fF | -4.62% (0.46) at 0.988 ns, 3.612 fF | +19.53 ps (+5.2%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80 | ebufn_2 fall_transition | -3.13% (0.31) at 0.988 ns, 3.612 fF | +2.09% (0.21) at 1.5 ns, 3.254 fF | -2.31 ps (-4.0%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80 | ebufn_2 rise_transition | -4.00% (0.40) at 0.988 ns, 3.612 fF | +4.07% (0.41) at 1.5 ns, 3.254 fF | -17.45 ps (-7.5%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_nbti10y | ebufn_2 cell_fall | +1.60% (0.16) at 0.01518 ns, 3.612 fF | -2.62% (0.26) at 0.988 ns, 3.612 fF | +8.82 ps (+1.6%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_nbti10y | ebufn_2 cell_rise | +2.54% (0.25) at 0.01 ns, 3.254 fF | -4.03% (0.40) at 0.988 ns, 3.612 fF | +19.59 ps (+4.3%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_nbti10y | ebufn_2 fall_transition | -3.04% (0.30) at 0.988 ns, 3.612 fF | +2.14% (0.21) at 1.5 ns, 3.254 fF | -2.41 ps (-4.1%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_nbti10y | ebufn_2 rise_transition | -3.86% (0.39) at 0.988 ns, 3.612 fF | +4.07% (0.41) at 1.5 ns, 3.254 fF | -17.22 ps (-7.5%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v30 | ebufn_2 cell_fall | +1.55% (0.15) at 0.01518 ns, 3.612 fF | -2.76% (0.28) at 0.988 ns, 3.612 fF | +8.71 ps (+1.7%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v30 | ebufn_2 cell_rise | +2.43% (0.24) at 0.01 ns, 3.254 fF | -3.93% (0.39) at 0.988 ns, 3.612 fF | +18.04 ps (+4.1%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v30 | ebufn_2 fall_transition | -2.56% (0.26) at 0.988 ns, 3.612 fF | +2.01% (0.20) at 1.5 ns, 3.254 fF | -2.27 ps (-3.9%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v30 | ebufn_2 rise_transition | -3.68% (0.37) at 0.988 ns, 3.612 fF | +3.83% (0.38) at 1.5 ns, 3.254 fF | -16.06 ps (-7.1%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v60 | ebufn_2 cell_fall | +1.50% (0.15) at 0.01518 ns, 3.612 fF | -2.65% (0.26) at 0.988 ns, 3.612 fF | +8.59 ps (+1.5%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v60 | ebufn_2 cell_rise | +2.36% (0.24) at 0.01 ns, 3.254 fF | -3.45% (0.34) at 0.988 ns, 3.612 fF | +16.95 ps (+3.4%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v60 | ebufn_2 fall_transition | -2.12% (0.21) at 0.988 ns, 3.612 fF | +1.91% (0.19) at 1.5 ns, 3.254 fF | -2.18 ps (-3.7%) at 1.5 ns, 3.254 fF |
| tt_025C_1v80_rbb0v60 | ebufn_2 rise_transition | -3.38% (0.34) at 0.988 ns, 3.612 fF | +3.60% (0.36) at 1.5 ns, 3.254 fF | -14.87 ps (-6.7%) at 1.5 ns, 3.254 fF |
| tt_025C_rbb0v60_cs | ebufn_2 cell_fall | +1.45% (0.15) at 0.01518 ns, 3.612 fF | -2.72% (0.27) at 0.988 ns, 3.612 fF | +8.04 ps (+1.6%) at 1.5 ns, 3.254 fF |
| tt_025C_rbb0v60_cs | ebufn_2 cell_rise | +2.23% (0.22) at 0.01 ns, 3.254 fF | -3.74% (0.37) at 0.988 ns, 3.612 fF | +15.82 ps (+3.7%) at 1.5 ns, 3.254 fF |
| tt_025C_rbb0v60_cs | ebufn_2 fall_transition | -2.48% (0.25) at 0.988 ns, 3.612 fF | +1.86% (0.19) at 1.5 ns, 3.254 fF | -2.09 ps (-3.6%) at 1.5 ns, 3.254 fF |
| tt_025C_rbb0v60_cs | ebufn_2 rise_transition | -3.45% (0.34) at 0.988 ns, 3.612 fF | +3.44% (0.34) at 1.5 ns, 3.254 fF | -14.17 ps (-6.4%) at 1.5 ns, 3.254 fF |

No group was left out.
