# Ratio and derate files

Written by `reports/derate.tcl` from the derate records of `bin/lagchar` at commit a8a2036. For each aged and biased corner the stage writes the ratio of every table point to its base corner's (where the base delay is at least 20 ps) and an OpenSTA file of late and early factors per cell and input edge, from the points at or above that floor. The ratios of the judged cells are interpolated at the log midpoints of their grids and compared with direct runs of both corners there, within 0.01. Each design is then timed on the corner's own library and on the base library with the factors: the late derated path must never be shorter and the early one never longer. `bin/lagchar run` judges the ratios of each corner's `ratio_check` list (nor2_1 and clkinv_8) and `bin/lagchar derate` those of every cell the corner writes, and a cell that misses is left out of the file.

## ss_100C_1v60_nbti10y against ss_100C_1v60

No derate file: ss_100C_1v60 is left out of the release: signoff measured a kit median error of 12.2% at ss_100C_1v60, above the 10% limit.

## tt_025C_1v80_nbti10y against tt_025C_1v80

| cell | late rise | late fall | early rise | early fall | uncovered late (ps) | uncovered early (ps) | in the file |
|---|---|---|---|---|---|---|---|
| nor2_1 | 0.9998 | 1.1649 | 0.7343 | 1.0631 | 0.00 rise, 0.00 fall | 0.00 rise, 13.91 fall | no |
| a21oi_2 | 0.9998 | 1.1829 | 0.6079 | 1.0594 | 0.00 rise, 0.00 fall | 0.00 rise, 26.62 fall | no |
| mux2i_1 | 1.1481 | 1.1481 | 0.4342 | 0.4342 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | no |
| fa_1 | 1.1041 | 1.1041 | 1.0046 | 1.0046 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | yes |
| ebufn_2 | 1.1945 | 1.1945 | 0.9066 | 0.9066 | 0.00 rise, 0.00 fall | 0.00 rise, 66.00 fall | no |
| clkinv_8 | 1.0008 | 1.2498 | 0.2797 | 1.0508 | 0.00 rise, 0.00 fall | 0.00 rise, 6.68 fall | no |

Factors are per input edge. The uncovered figures are the largest amounts by which a point below the 20 ps floor lies outside its delay times the factor, per output edge.

Ratios between grid points: 55 of 4033 midpoints of nor2_1, a21oi_2, mux2i_1, fa_1, ebufn_2, clkinv_8 missed 0.01, and 28 midpoints with a grid point below the floor around them were not judged.

- sky130_fd_sc_hd__nor2_1 Y from B cell_fall at 1.217 ns and 0.002244 pF: ratio 0.9044 against 0.8761 interpolated (-0.0283; base 55.91 ps, corner 50.57 ps), left out
- sky130_fd_sc_hd__a21oi_2 Y from B1 when !A1&A2 cell_fall at 1.324 ns and 0.004002 pF: ratio 0.8103 against 0.7664 interpolated (-0.0439; base 35.70 ps, corner 28.93 ps), left out
- sky130_fd_sc_hd__mux2i_1 Y from A0 when A1&!S cell_fall at 1.217 ns and 0.0007536 pF: ratio 0.8251 against 0.7481 interpolated (-0.0771; base 44.92 ps, corner 37.07 ps), left out
- sky130_fd_sc_hd__fa_1 SUM from B when !A&CIN cell_rise at 0.988 ns and 0.0008067 pF: ratio 1.0593 against 1.0629 interpolated (+0.0036; base 933.88 ps, corner 989.24 ps)
- sky130_fd_sc_hd__ebufn_2 Z from TE_B three_state_disable cell_fall at 0.01518 ns and 0.003612 pF: ratio 1.0081 against 1.0193 interpolated (+0.0113; base 34.36 ps, corner 34.64 ps), left out
- sky130_fd_sc_hd__clkinv_8 Y from A cell_fall at 1.461 ns and 0.003625 pF: ratio 0.5748 against 0.4938 interpolated (-0.0810; base 37.00 ps, corner 21.27 ps), left out

Path checks in 1 round: 22 paths and edges checked, 0 broken, 0 not checked, 0 failures.

| design | late pessimism |
|---|---|
| adder_mux | 5.1% to 7.5% |
| chain_bus | 3.0% to 19.5% |

OpenSTA sourced the file after our base library and after the kit's with no warning.

## tt_025C_1v80_rbb0v30 against tt_025C_1v80

| cell | late rise | late fall | early rise | early fall | uncovered late (ps) | uncovered early (ps) | in the file |
|---|---|---|---|---|---|---|---|
| nor2_1 | 2.5588 | 1.1171 | 1.0223 | 1.0361 | 0.00 rise, 64.64 fall | 0.00 rise, 0.05 fall | no |
| a21oi_2 | 3.1360 | 1.1383 | 1.0162 | 1.0249 | 0.00 rise, 121.83 fall | 0.00 rise, 0.00 fall | no |
| mux2i_1 | 2.9357 | 2.9357 | 1.0107 | 1.0107 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | no |
| fa_1 | 1.2930 | 1.2930 | 1.0397 | 1.0397 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | yes |
| ebufn_2 | 1.4375 | 1.4375 | 0.8926 | 0.8926 | 0.00 rise, 0.00 fall | 0.00 rise, 64.38 fall | no |
| clkinv_8 | 2.6406 | 1.1319 | 1.0327 | 1.0369 | 0.00 rise, 11.98 fall | 0.00 rise, 0.14 fall | no |

Factors are per input edge. The uncovered figures are the largest amounts by which a point below the 20 ps floor lies outside its delay times the factor, per output edge.

Ratios between grid points: 163 of 4033 midpoints of nor2_1, a21oi_2, mux2i_1, fa_1, ebufn_2, clkinv_8 missed 0.01, and 28 midpoints with a grid point below the floor around them were not judged.

- sky130_fd_sc_hd__nor2_1 Y from B cell_fall at 1.217 ns and 0.002244 pF: ratio 1.7271 against 1.8589 interpolated (+0.1318; base 55.91 ps, corner 96.56 ps), left out
- sky130_fd_sc_hd__a21oi_2 Y from B1 when !A1&A2 cell_fall at 1.324 ns and 0.004002 pF: ratio 2.2008 against 2.4086 interpolated (+0.2079; base 35.70 ps, corner 78.57 ps), left out
- sky130_fd_sc_hd__mux2i_1 Y from A0 when A1&!S cell_fall at 1.217 ns and 0.0007536 pF: ratio 1.7602 against 1.9860 interpolated (+0.2258; base 44.92 ps, corner 79.07 ps), left out
- sky130_fd_sc_hd__fa_1 SUM from CIN when !A&!B cell_rise at 1.217 ns and 0.09647 pF: ratio 1.1102 against 1.1151 interpolated (+0.0050; base 988.45 ps, corner 1097.35 ps)
- sky130_fd_sc_hd__ebufn_2 Z from TE_B three_state_disable cell_fall at 0.01518 ns and 0.004867 pF: ratio 0.9829 against 0.9706 interpolated (-0.0123; base 34.36 ps, corner 33.77 ps), left out
- sky130_fd_sc_hd__clkinv_8 Y from A cell_fall at 1.461 ns and 0.003625 pF: ratio 2.1060 against 2.2502 interpolated (+0.1442; base 37.00 ps, corner 77.93 ps), left out

Path checks in 1 round: 22 paths and edges checked, 0 broken, 0 not checked, 0 failures.

| design | late pessimism |
|---|---|
| adder_mux | 41.4% to 83.3% |
| chain_bus | 19.5% to 38.5% |

OpenSTA findings (Warning 469, a factor above 2.0):

- `Warning 469: derate.tcl line 10, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 28, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 29, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 34, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 4, derating factor greater than 2.0.`

## tt_025C_1v80_rbb0v60 against tt_025C_1v80

| cell | late rise | late fall | early rise | early fall | uncovered late (ps) | uncovered early (ps) | in the file |
|---|---|---|---|---|---|---|---|
| nor2_1 | 3.8539 | 1.2531 | 1.0365 | 1.0754 | 0.00 rise, 118.80 fall | 0.00 rise, 0.10 fall | no |
| a21oi_2 | 4.9155 | 1.2787 | 1.0250 | 1.0557 | 0.00 rise, 223.76 fall | 0.00 rise, 0.00 fall | no |
| mux2i_1 | 4.6164 | 4.6164 | 1.0156 | 1.0156 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | no |
| fa_1 | 1.5241 | 1.5241 | 1.0741 | 1.0741 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | yes |
| ebufn_2 | 1.7928 | 1.7928 | 0.8191 | 0.8191 | 0.00 rise, 0.00 fall | 0.00 rise, 119.38 fall | no |
| clkinv_8 | 4.2067 | 1.2976 | 1.0567 | 1.0728 | 0.00 rise, 23.75 fall | 0.00 rise, 0.27 fall | no |

Factors are per input edge. The uncovered figures are the largest amounts by which a point below the 20 ps floor lies outside its delay times the factor, per output edge.

Ratios between grid points: 278 of 4033 midpoints of nor2_1, a21oi_2, mux2i_1, fa_1, ebufn_2, clkinv_8 missed 0.01, and 28 midpoints with a grid point below the floor around them were not judged.

- sky130_fd_sc_hd__nor2_1 Y from B cell_fall at 1.217 ns and 0.002244 pF: ratio 2.3222 against 2.5649 interpolated (+0.2427; base 55.91 ps, corner 129.83 ps), left out
- sky130_fd_sc_hd__a21oi_2 Y from B1 when !A1&A2 cell_fall at 1.324 ns and 0.004002 pF: ratio 3.1943 against 3.5767 interpolated (+0.3824; base 35.70 ps, corner 114.04 ps), left out
- sky130_fd_sc_hd__mux2i_1 Y from A0 when A1&!S cell_fall at 1.217 ns and 0.0007536 pF: ratio 2.4105 against 2.8338 interpolated (+0.4233; base 44.92 ps, corner 108.28 ps), left out
- sky130_fd_sc_hd__fa_1 SUM from CIN when !A&!B cell_rise at 1.217 ns and 0.09647 pF: ratio 1.2069 against 1.2156 interpolated (+0.0087; base 988.45 ps, corner 1192.98 ps)
- sky130_fd_sc_hd__ebufn_2 Z from TE_B three_state_disable cell_fall at 0.035 ns and 0.003612 pF: ratio 0.9356 against 0.9614 interpolated (+0.0258; base 32.45 ps, corner 30.36 ps), left out
- sky130_fd_sc_hd__clkinv_8 Y from A cell_fall at 1.461 ns and 0.003625 pF: ratio 3.1474 against 3.4331 interpolated (+0.2857; base 37.00 ps, corner 116.47 ps), left out

Path checks in 1 round: 22 paths and edges checked, 0 broken, 0 not checked, 0 failures.

| design | late pessimism |
|---|---|
| adder_mux | 74.1% to 149.1% |
| chain_bus | 31.4% to 67.6% |

OpenSTA findings (Warning 469, a factor above 2.0):

- `Warning 469: derate.tcl line 10, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 28, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 29, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 34, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 4, derating factor greater than 2.0.`

## tt_025C_rbb0v60_cs against tt_025C_1v80

| cell | late rise | late fall | early rise | early fall | uncovered late (ps) | uncovered early (ps) | in the file |
|---|---|---|---|---|---|---|---|
| nor2_1 | 2.3619 | 1.0816 | 0.9911 | 0.9838 | 0.00 rise, 56.42 fall | 0.00 rise, 0.08 fall | no |
| a21oi_2 | 2.8756 | 1.0951 | 0.9704 | 0.9693 | 0.00 rise, 107.07 fall | 0.00 rise, 0.00 fall | no |
| mux2i_1 | 2.6237 | 2.6237 | 0.9625 | 0.9625 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | no |
| fa_1 | 1.2680 | 1.2680 | 0.9957 | 0.9957 | 0.00 rise, 0.00 fall | 0.00 rise, 0.00 fall | yes |
| ebufn_2 | 1.4278 | 1.4278 | 0.8026 | 0.8026 | 0.00 rise, 0.00 fall | 0.00 rise, 74.94 fall | no |
| clkinv_8 | 2.5747 | 1.0983 | 1.0036 | 1.0116 | 0.00 rise, 11.73 fall | 0.03 rise, 0.29 fall | no |

Factors are per input edge. The uncovered figures are the largest amounts by which a point below the 20 ps floor lies outside its delay times the factor, per output edge.

Ratios between grid points: 144 of 4033 midpoints of nor2_1, a21oi_2, mux2i_1, fa_1, ebufn_2, clkinv_8 missed 0.01, and 28 midpoints with a grid point below the floor around them were not judged.

- sky130_fd_sc_hd__nor2_1 Y from B cell_fall at 1.217 ns and 0.002244 pF: ratio 1.6257 against 1.7421 interpolated (+0.1164; base 55.91 ps, corner 90.89 ps), left out
- sky130_fd_sc_hd__a21oi_2 Y from B1 when !A1&A2 cell_fall at 1.324 ns and 0.004002 pF: ratio 2.0503 against 2.2329 interpolated (+0.1826; base 35.70 ps, corner 73.20 ps), left out
- sky130_fd_sc_hd__mux2i_1 Y from A0 when A1&!S cell_fall at 1.217 ns and 0.0007536 pF: ratio 1.6264 against 1.8176 interpolated (+0.1911; base 44.92 ps, corner 73.06 ps), left out
- sky130_fd_sc_hd__fa_1 SUM from CIN when !A&!B cell_rise at 1.217 ns and 0.09647 pF: ratio 1.0910 against 1.0957 interpolated (+0.0047; base 988.45 ps, corner 1078.40 ps)
- sky130_fd_sc_hd__ebufn_2 Z from TE_B three_state_disable cell_fall at 0.035 ns and 0.003612 pF: ratio 0.8989 against 0.9227 interpolated (+0.0238; base 32.45 ps, corner 29.17 ps), left out
- sky130_fd_sc_hd__clkinv_8 Y from A cell_fall at 1.461 ns and 0.003625 pF: ratio 2.0732 against 2.2112 interpolated (+0.1380; base 37.00 ps, corner 76.72 ps), left out

Path checks in 1 round: 22 paths and edges checked, 0 broken, 0 not checked, 0 failures.

| design | late pessimism |
|---|---|
| adder_mux | 40.4% to 77.6% |
| chain_bus | 21.4% to 43.6% |

OpenSTA findings (Warning 469, a factor above 2.0):

- `Warning 469: derate.tcl line 10, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 28, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 29, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 34, derating factor greater than 2.0.`
- `Warning 469: derate.tcl line 4, derating factor greater than 2.0.`
