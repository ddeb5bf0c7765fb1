# Accuracy of the timing tables

Written by `reports/accuracy.tcl` from the signoff run of 2026-12-20 14:10 UTC on commit 61e74b7 with uncommitted changes, reading `signoff/lagchar` in `build`. That run judged `build/left_out/ss_100C_1v60.lib`, `build/lib/tt_025C_1v80.lib`, `build/liberty/tt_025C_1v80.lib` and `liberty/tt_025C_1v80.lib`.

For this one run the ss_100C_1v60 library in `build/left_out` was added to `signoff/lagchar.toml` as a second corner, so that signoff would measure the corner that the committed configuration leaves out. Its kit median error of 12.2% is why it is left out, and its failures make the verdict below FAIL. The committed configuration judges tt_025C_1v80 alone, and CI does the same. The libraries come from the code of this commit, built by `bin/lagchar run`.

There is no `test/signoff.out`, so we take the verdict from report.json: `FAIL`.

We compare our tables with the kit's at every corner that has a `reference.CORNER.csv`, and with signoff's own ngspice runs at every corner named in the items of the `arcs` check. Corners: ss_100C_1v60 and tt_025C_1v80.

## ss_100C_1v60

### Our tables against the kit's

We read 9016 rows from `reference.ss_100C_1v60.csv`. The error is (own − kit) / |kit|, and the worst entry is the one of largest |error|, shown with its sign.

| class | entries | median \|error\| (%) | worst error (%) | worst entry |
|---|---|---|---|---|
| combinational delay rise | 2205 | 5.93 | +63.69 | sky130_fd_sc_hd__nor2_1 B-Y cell_rise [6 0], 902.9 against 551.6 ps |
| combinational delay fall | 2205 | 17.57 | -122.50 | sky130_fd_sc_hd__a21oi_2 B1-Y@!A1&A2 cell_fall [6 0], -51.43 against 228.6 ps |
| combinational slew rise | 2205 | 4.39 | -53.97 | sky130_fd_sc_hd__a21oi_2 B1-Y@!A1&!A2 rise_transition [1 0], 41.3 against 89.72 ps |
| combinational slew fall | 2205 | 17.08 | -38.23 | sky130_fd_sc_hd__fa_1 B-SUM@A&CIN fall_transition [1 1], 83.17 against 134.7 ps |
| three_state_enable delay rise | 49 | 8.69 | +36.13 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise [6 0], 900.1 against 661.2 ps |
| three_state_enable delay fall | 49 | 6.79 | -23.81 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall [1 6], 1344 against 1764 ps |
| three_state_enable slew rise | 49 | 15.58 | +43.26 | sky130_fd_sc_hd__ebufn_2 TE_B-Z rise_transition [1 0], 92.97 against 64.9 ps |
| three_state_enable slew fall | 49 | 19.62 | +30.84 | sky130_fd_sc_hd__ebufn_2 TE_B-Z fall_transition [1 0], 47.11 against 36.01 ps |

Entries per bin of error in percent, a value on an edge counted in the bin above it:

| class | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, 0) | [0, 2) | [2, 5) | [5, 10) | [10, 20) | ≥ 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| combinational delay rise | 163 | 447 | 558 | 664 | 188 | 35 | 35 | 84 | 16 | 15 |
| combinational delay fall | 750 | 1320 | 98 | 12 | 6 | 3 | 6 | 0 | 5 | 5 |
| combinational slew rise | 93 | 395 | 407 | 669 | 438 | 55 | 16 | 71 | 30 | 31 |
| combinational slew fall | 823 | 937 | 261 | 80 | 27 | 13 | 23 | 8 | 17 | 16 |
| three_state_enable delay rise | 0 | 16 | 7 | 2 | 5 | 1 | 4 | 8 | 4 | 2 |
| three_state_enable delay fall | 7 | 10 | 7 | 7 | 7 | 3 | 4 | 2 | 2 | 0 |
| three_state_enable slew rise | 0 | 19 | 2 | 6 | 1 | 0 | 1 | 2 | 7 | 11 |
| three_state_enable slew fall | 15 | 11 | 1 | 1 | 0 | 5 | 2 | 0 | 8 | 6 |

The file holds no rows of three_state_disable.

The median |error| of the delay and slew entries, 9016 in all, is 12.218%.
Signoff's figure `kit_median_error_ss_100C_1v60_extracted_pct` is 12.218%.

### Disable tables against the kit's

We read the three_state_disable tables of sky130_fd_sc_hd__ebufn_2 from `ss_100C_1v60.lib` and from the kit's `sky130_fd_sc_hd__ss_100C_1v60.lib`, on the same grid. The error is (own − kit) / |kit|, and the worst entry is the one of largest |error|, shown with its sign.

| class | entries | median \|own − kit\| (ps) | median \|error\| (%) | worst error (%) | worst entry |
|---|---|---|---|---|---|
| three_state_disable delay rise | 49 | 22.47 | 12.71 | -40.00 | cell_rise [6 5], 456 against 759.9 ps |
| three_state_disable delay fall | 49 | 19.50 | 21.75 | -165.85 | cell_fall [4 0], -9.408 against 14.29 ps |

Entries per bin of error in percent, a value on an edge counted in the bin above it:

| class | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, 0) | [0, 2) | [2, 5) | [5, 10) | [10, 20) | ≥ 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| three_state_disable delay rise | 14 | 28 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable delay fall | 28 | 14 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Our tables against signoff's ngspice runs

We read 392 items with a table value from the `arcs` check in report.json. The error is zero where the table value lies within the range that ngspice gave over side states, and otherwise the distance to the nearer end, in ps and in percent of that end.

| class | items | not measured | worst error (%) | worst error (ps) |
|---|---|---|---|---|
| combinational delay rise | 93 | 0 | -5.65 | -113.10 |
| combinational delay fall | 99 | 0 | -8.94 | -39.93 |
| combinational slew rise | 93 | 0 | -4.26 | -40.85 |
| combinational slew fall | 99 | 0 | -3.76 | -25.03 |
| three_state_enable delay rise | 2 | 0 | +4.82 | +6.94 |
| three_state_enable delay fall | 2 | 0 | +2.51 | -10.57 |
| three_state_enable slew rise | 2 | 0 | -0.36 | -10.20 |
| three_state_enable slew fall | 2 | 0 | -6.85 | -7.98 |

Items per bin of |error| in percent, a value on an edge counted in the bin above it:

| class | [0, 0.5) | [0.5, 1) | [1, 2) | [2, 5) | ≥ 5 |
|---|---|---|---|---|---|
| combinational delay rise | 51 | 22 | 10 | 9 | 1 |
| combinational delay fall | 84 | 5 | 0 | 8 | 2 |
| combinational slew rise | 40 | 40 | 6 | 7 | 0 |
| combinational slew fall | 67 | 13 | 11 | 8 | 0 |
| three_state_enable delay rise | 1 | 0 | 0 | 1 | 0 |
| three_state_enable delay fall | 0 | 0 | 1 | 1 | 0 |
| three_state_enable slew rise | 2 | 0 | 0 | 0 | 0 |
| three_state_enable slew fall | 1 | 0 | 0 | 0 | 1 |

There are no items of three_state_disable.

Items more than 2% from ngspice:

| item | status | table (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/delay/B1-Y/fall/between` | fail | 44.41 | 48.77 to 56.85 | -4.36 | -8.94 |
| `sky130_fd_sc_hd__ebufn_2/ss_100C_1v60/slew/TE_B-Z~neg/fall/between` | fail | 108.46 | 116.43 to 116.73 | -7.98 | -6.85 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/delay/B1-Y@A1&!A2/fall/between` | fail | 100.55 | 107.35 to 108.08 | -6.80 | -6.34 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/delay/B1-Y@!A1&!A2/rise/between` | fail | 1889.04 | 2002.14 to 2002.83 | -113.10 | -5.65 |
| `sky130_fd_sc_hd__ebufn_2/ss_100C_1v60/delay/TE_B-Z~neg/rise` | pass | 150.77 | 143.34 to 143.83 | +6.94 | +4.82 |
| `sky130_fd_sc_hd__nor2_1/ss_100C_1v60/delay/A-Y/fall/between` | pass | 188.93 | 198.27 | -9.34 | -4.71 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/slew/B1-Y@A1&!A2/rise/between` | pass | 470.16 | 491.08 | -20.92 | -4.26 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/A0-Y@A1&!S/fall/between` | pass | 125.13 | 130.59 | -5.46 | -4.18 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/delay/B1-Y@!A1&A2/fall/between` | pass | 66.07 | 68.91 | -2.84 | -4.12 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/A-COUT@!B&CIN/rise/between` | pass | 903.44 | 941.35 | -37.91 | -4.03 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/A1-Y@!A0&S/fall/between` | pass | 195.47 | 203.34 | -7.87 | -3.87 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/A0-Y@!A1&!S/rise/between` | pass | 487.10 | 506.69 | -19.59 | -3.87 |
| `sky130_fd_sc_hd__nor2_1/ss_100C_1v60/slew/A-Y/fall/between` | pass | 119.87 | 124.55 | -4.68 | -3.76 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/slew/B1-Y@!A1&A2/rise/between` | pass | 99.14 | 95.72 | +3.41 | +3.56 |
| `sky130_fd_sc_hd__nor2_1/ss_100C_1v60/slew/B-Y/fall/between` | pass | 130.41 | 126.15 | +4.26 | +3.38 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/slew/A1-Y/fall/between` | pass | 383.75 | 396.96 to 424.54 | -13.21 | -3.33 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/CIN-COUT@A&!B/rise/between` | pass | 614.34 | 635.44 | -21.09 | -3.32 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/CIN-COUT/rise/between` | pass | 913.07 | 943.92 to 954.98 | -30.85 | -3.27 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/delay/A2-Y/fall/between` | pass | 169.76 | 175.43 | -5.67 | -3.23 |
| `sky130_fd_sc_hd__ebufn_2/ss_100C_1v60/slew/A-Z/fall/between` | pass | 143.46 | 148.19 | -4.73 | -3.19 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/delay/B1-Y@A1&!A2/rise/between` | pass | 883.30 | 911.99 | -28.69 | -3.15 |
| `sky130_fd_sc_hd__ebufn_2/ss_100C_1v60/delay/A-Z/fall/between` | pass | 1180.05 | 1217.83 | -37.78 | -3.10 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/slew/B1-Y@!A1&A2/fall/between` | pass | 39.09 | 40.26 | -1.16 | -2.89 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/B-SUM@A&CIN/rise/between` | pass | 577.59 | 594.62 | -17.03 | -2.86 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/S-Y~pos/fall/between` | pass | 546.69 | 562.52 | -15.83 | -2.81 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/delay/A1-Y@A0&S/rise/between` | pass | 295.76 | 304.29 | -8.53 | -2.80 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/slew/A0-Y@!A1&!S/rise/between` | pass | 368.55 | 379.16 | -10.61 | -2.80 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/slew/B1-Y@!A1&!A2/rise/between` | pass | 1180.78 | 1214.58 to 1214.92 | -33.81 | -2.78 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/slew/CIN-COUT/rise/between` | pass | 144.87 | 148.94 to 170.01 | -4.08 | -2.74 |
| `sky130_fd_sc_hd__ebufn_2/ss_100C_1v60/delay/TE_B-Z~neg/fall` | pass | 243.12 | 237.16 | +5.96 | +2.51 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/slew/A1-Y@A0&S/fall/between` | pass | 58.19 | 56.80 | +1.39 | +2.45 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/slew/A1-Y@!A0&S/fall/between` | pass | 115.46 | 118.29 | -2.84 | -2.40 |
| `sky130_fd_sc_hd__mux2i_1/ss_100C_1v60/slew/A0-Y/fall/between` | pass | 114.07 | 116.83 to 147.98 | -2.76 | -2.36 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/B-COUT@A&!CIN/fall/between` | pass | 1752.63 | 1792.56 | -39.93 | -2.23 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/slew/A-COUT@!B&CIN/rise/between` | pass | 103.56 | 105.92 | -2.36 | -2.23 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/A-COUT/rise/between` | pass | 1758.76 | 1796.03 to 1800.08 | -37.28 | -2.08 |
| `sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/slew/A1-Y/rise/between` | pass | 69.07 | 67.69 | +1.38 | +2.04 |
| `sky130_fd_sc_hd__fa_1/ss_100C_1v60/delay/A-SUM@B&!CIN/rise/between` | pass | 1828.20 | 1791.98 | +36.21 | +2.02 |

## tt_025C_1v80

### Our tables against the kit's

We read 9240 rows from `reference.tt_025C_1v80.csv`. The error is (own − kit) / |kit|, and the worst entry is the one of largest |error|, shown with its sign.

| class | entries | median \|error\| (%) | worst error (%) | worst entry |
|---|---|---|---|---|
| combinational delay rise | 2261 | 8.73 | -48.86 | sky130_fd_sc_hd__a21oi_2 B1-Y@!A1&!A2 cell_rise [0 0], 31.51 against 61.62 ps |
| combinational delay fall | 2261 | 5.12 | +638.88 | sky130_fd_sc_hd__a21oi_2 B1-Y@A1&!A2 cell_fall [8 2], 17.12 against 2.317 ps |
| combinational slew rise | 2261 | 10.13 | +71.77 | sky130_fd_sc_hd__ebufn_2 A-Z rise_transition [2 0], 66.1 against 38.48 ps |
| combinational slew fall | 2261 | 5.02 | +56.70 | sky130_fd_sc_hd__ebufn_2 A-Z fall_transition [0 0], 36.37 against 23.21 ps |
| three_state_enable delay rise | 49 | 6.53 | +36.46 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise [6 0], 397.1 against 291 ps |
| three_state_enable delay fall | 49 | 14.54 | +26.74 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall [0 0], 99.33 against 78.37 ps |
| three_state_enable slew rise | 49 | 11.81 | +66.64 | sky130_fd_sc_hd__ebufn_2 TE_B-Z rise_transition [2 0], 65.76 against 39.46 ps |
| three_state_enable slew fall | 49 | 16.40 | +67.01 | sky130_fd_sc_hd__ebufn_2 TE_B-Z fall_transition [2 0], 29.81 against 17.85 ps |

Entries per bin of error in percent, a value on an edge counted in the bin above it:

| class | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, 0) | [0, 2) | [2, 5) | [5, 10) | [10, 20) | ≥ 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| combinational delay rise | 71 | 118 | 124 | 88 | 136 | 94 | 160 | 706 | 703 | 61 |
| combinational delay fall | 139 | 125 | 191 | 281 | 132 | 189 | 497 | 547 | 95 | 65 |
| combinational slew rise | 49 | 57 | 91 | 70 | 160 | 104 | 211 | 480 | 911 | 128 |
| combinational slew fall | 62 | 135 | 191 | 384 | 191 | 263 | 289 | 388 | 317 | 41 |
| three_state_enable delay rise | 0 | 0 | 5 | 7 | 1 | 6 | 2 | 7 | 14 | 7 |
| three_state_enable delay fall | 0 | 0 | 0 | 0 | 0 | 5 | 3 | 8 | 22 | 11 |
| three_state_enable slew rise | 0 | 0 | 7 | 7 | 1 | 1 | 6 | 1 | 8 | 18 |
| three_state_enable slew fall | 0 | 0 | 0 | 7 | 7 | 0 | 2 | 5 | 8 | 20 |

The file holds no rows of three_state_disable.

The median |error| of the delay and slew entries, 9240 in all, is 7.213%.
Signoff's figure `kit_median_error_tt_025C_1v80_extracted_pct` is 7.214%.
Signoff's figure differs from ours, which takes every row of the file.

### Disable tables against the kit's

We read the three_state_disable tables of sky130_fd_sc_hd__ebufn_2 from `tt_025C_1v80.lib` and from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, on the same grid. The error is (own − kit) / |kit|, and the worst entry is the one of largest |error|, shown with its sign.

| class | entries | median \|own − kit\| (ps) | median \|error\| (%) | worst error (%) | worst entry |
|---|---|---|---|---|---|
| three_state_disable delay rise | 49 | 2.44 | 2.92 | -23.53 | cell_rise [6 2], 121.8 against 159.3 ps |
| three_state_disable delay fall | 49 | 5.53 | 14.35 | -969.91 | cell_fall [5 2], -23.45 against -2.192 ps |

Entries per bin of error in percent, a value on an edge counted in the bin above it:

| class | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, 0) | [0, 2) | [2, 5) | [5, 10) | [10, 20) | ≥ 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| three_state_disable delay rise | 7 | 7 | 7 | 10 | 18 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable delay fall | 24 | 7 | 9 | 7 | 1 | 0 | 1 | 0 | 0 | 0 |

### Our tables against signoff's ngspice runs

We read 380 items with a table value from the `arcs` check in report.json. The error is zero where the table value lies within the range that ngspice gave over side states, and otherwise the distance to the nearer end, in ps and in percent of that end.

| class | items | not measured | worst error (%) | worst error (ps) |
|---|---|---|---|---|
| combinational delay rise | 93 | 0 | +3.02 | +24.67 |
| combinational delay fall | 93 | 0 | -4.34 | -10.80 |
| combinational slew rise | 93 | 0 | -2.50 | +13.61 |
| combinational slew fall | 93 | 0 | -2.44 | -7.31 |
| three_state_enable delay rise | 2 | 0 | +3.90 | +6.85 |
| three_state_enable delay fall | 2 | 0 | +2.07 | +3.02 |
| three_state_enable slew rise | 2 | 0 | -3.69 | -4.19 |
| three_state_enable slew fall | 2 | 0 | -1.06 | -0.32 |

Items per bin of |error| in percent, a value on an edge counted in the bin above it:

| class | [0, 0.5) | [0.5, 1) | [1, 2) | [2, 5) | ≥ 5 |
|---|---|---|---|---|---|
| combinational delay rise | 62 | 6 | 15 | 10 | 0 |
| combinational delay fall | 68 | 12 | 7 | 6 | 0 |
| combinational slew rise | 62 | 11 | 15 | 5 | 0 |
| combinational slew fall | 62 | 15 | 12 | 4 | 0 |
| three_state_enable delay rise | 0 | 1 | 0 | 1 | 0 |
| three_state_enable delay fall | 1 | 0 | 0 | 1 | 0 |
| three_state_enable slew rise | 0 | 0 | 0 | 2 | 0 |
| three_state_enable slew fall | 1 | 0 | 1 | 0 | 0 |

There are no items of three_state_disable.

Items more than 2% from ngspice:

| item | status | table (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/delay/A1-Y@A0&S/fall/between` | pass | 181.35 | 189.57 | -8.23 | -4.34 |
| `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/rise` | pass | 182.53 | 175.67 | +6.85 | +3.90 |
| `sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/delay/B1-Y@!A1&A2/fall/between` | pass | 274.27 | 285.08 | -10.80 | -3.79 |
| `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise` | pass | 90.80 | 94.28 | -3.48 | -3.69 |
| `sky130_fd_sc_hd__nor2_1/tt_025C_1v80/delay/B-Y/fall/between` | pass | 41.52 | 42.84 | -1.33 | -3.09 |
| `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM@A&!B/rise` | pass | 661.90 | 642.48 | +19.42 | +3.02 |
| `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM@!A&B/rise` | pass | 692.22 | 671.95 | +20.27 | +3.02 |
| `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM@A&!B/rise/between` | pass | 630.56 | 612.31 | +18.25 | +2.98 |
| `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise/between` | pass | 154.25 | 158.44 | -4.19 | -2.65 |
| `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/A-COUT@B&!CIN/rise/between` | pass | 318.73 | 327.37 | -8.64 | -2.64 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/delay/A0-Y@A1&!S/fall/between` | pass | 44.57 | 45.78 | -1.21 | -2.63 |
| `sky130_fd_sc_hd__nor2_1/tt_025C_1v80/slew/B-Y/rise/between` | pass | 143.35 | 147.03 | -3.67 | -2.50 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A0-Y/rise/between` | pass | 234.92 | 240.89 to 282.90 | -5.97 | -2.48 |
| `sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/delay/A1-Y/fall/between` | pass | 56.36 | 57.77 | -1.42 | -2.45 |
| `sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/slew/B1-Y@!A1&A2/fall/between` | pass | 291.80 | 299.11 | -7.31 | -2.44 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/delay/A0-Y@!A1&!S/rise/between` | pass | 806.64 | 826.00 | -19.36 | -2.34 |
| `sky130_fd_sc_hd__nor2_1/tt_025C_1v80/delay/B-Y/rise/between` | pass | 226.38 | 231.81 | -5.43 | -2.34 |
| `sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/delay/A2-Y/rise/between` | pass | 543.89 | 556.75 | -12.86 | -2.31 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/delay/S-Y~neg/fall/between` | pass | 89.08 | 91.17 | -2.09 | -2.30 |
| `sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/slew/A-Y/rise/between` | pass | 24.72 | 25.30 | -0.58 | -2.30 |
| `sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/rise/between` | pass | 45.72 | 46.77 | -1.05 | -2.25 |
| `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/B-SUM@A&!CIN/rise` | pass | 907.33 | 887.52 | +19.80 | +2.23 |
| `sky130_fd_sc_hd__nor2_1/tt_025C_1v80/slew/B-Y/fall/between` | pass | 27.71 | 28.35 | -0.63 | -2.22 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A1-Y@!A0&S/rise/between` | pass | 332.39 | 325.16 | +7.23 | +2.22 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A1-Y@A0&S/fall/between` | pass | 171.87 | 175.69 | -3.82 | -2.18 |
| `sky130_fd_sc_hd__nor2_1/tt_025C_1v80/slew/A-Y/rise/between` | pass | 191.61 | 195.84 | -4.23 | -2.16 |
| `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A1-Y@!A0&S/fall/between` | pass | 29.74 | 29.12 | +0.63 | +2.16 |
| `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-COUT@!A&B/rise/between` | pass | 300.81 | 307.37 | -6.56 | -2.13 |
| `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/fall` | pass | 149.09 | 146.07 | +3.02 | +2.07 |
