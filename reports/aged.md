# NBTI-aged delay against the fresh corners

Written by `reports/aged.tcl` on 2026-12-20 16:02 UTC from commit eeb0eb2, with the build folder `build`. An aged corner runs the same decks as its fresh base, with the threshold shift of every stressed pfet added on the cell's X line. The shifts of tt_025C_1v80_nbti10y and ss_100C_1v60_nbti10y come from the profile in `config/stress.tcl`: A = 0.0187, gamma = 3, Ea = 0.13 eV, n = 0.1667 (1/6), 10 years at 100 C on a supply of 1.8 V with a body bias (rbb) of 0 V, over every input state, each pfet taking the largest shift over the states that stress it. The values are ngspice results that the pool served from the cache of that build, where all 176 decks were found, so no deck ran for this report.

Each arc is compared at the first slew of its grid (10 ps) and its largest load. The change is the aged value less the fresh one, and the percentage is taken of the fresh delay. Capacitance decks are left out, and disable decks measure no slew.

## tt_025C_1v80_nbti10y

The base is tt_025C_1v80. Of its 44 decks 44 came from the cache, and of the aged corner's 44 decks 44 did. The stress records took 6 operating-point decks, 6 of them from the cache.

| cell | stressed pfets | unstressed pfets | dVt (mV) |
|---|---|---|---|
| nor2_1 | 2 | 0 | 49.9 |
| a21oi_2 | 6 | 0 | 49.9 |
| mux2i_1 | 5 | 0 | 49.9 |
| fa_1 | 14 | 0 | 49.9 |
| ebufn_2 | 6 | 0 | 49.9 |
| clkinv_8 | 12 | 0 | 49.9 |

### sky130_fd_sc_hd__nor2_1

2 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X0 | 49.9 | 1.800 | 0.704 | A=0 B=1 |
| X2 | 49.9 | 1.800 | 0.704 | A=0 B=0 |

Largest load 0.08607 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A_B0` | B=0 | fall | 295.62 | 295.32 | -0.30 | -0.10 | 374.75 | 374.45 |
| `Y_A_B0` | B=0 | rise | 1362.02 | 1479.55 | +117.52 | +8.63 | 1828.89 | 1969.66 |
| `Y_B_A0` | A=0 | fall | 290.79 | 290.65 | -0.14 | -0.05 | 370.89 | 370.89 |
| `Y_B_A0` | A=0 | rise | 1350.62 | 1467.71 | +117.09 | +8.67 | 1828.89 | 1969.66 |

### sky130_fd_sc_hd__a21oi_2

6 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X4 | 49.9 | 1.800 | 0.704 | A1=0 A2=0 B1=0 |
| X5 | 49.9 | 1.800 | 0.704 | A1=0 A2=0 B1=1 |
| X6 | 49.9 | 1.800 | 0.704 | A1=0 A2=0 B1=0 |
| X7 | 49.9 | 1.800 | 0.704 | A1=0 A2=0 B1=1 |
| X8 | 49.9 | 1.800 | 0.704 | A1=0 A2=0 B1=1 |
| X9 | 49.9 | 1.800 | 0.704 | A1=0 A2=0 B1=1 |

Largest load 0.1282 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A1_A21_B10` | A2=1 B1=0 | fall | 374.55 | 373.87 | -0.68 | -0.18 | 479.25 | 478.53 |
| `Y_A1_A21_B10` | A2=1 B1=0 | rise | 1035.81 | 1124.75 | +88.94 | +8.59 | 1367.45 | 1472.35 |
| `Y_A2_A11_B10` | A1=1 B1=0 | fall | 379.30 | 378.63 | -0.67 | -0.18 | 479.25 | 478.53 |
| `Y_A2_A11_B10` | A1=1 B1=0 | rise | 1054.42 | 1144.98 | +90.56 | +8.59 | 1384.65 | 1491.03 |
| `Y_B1_A10_A20` | A1=0 A2=0 | fall | 218.82 | 218.70 | -0.12 | -0.06 | 276.76 | 276.76 |
| `Y_B1_A10_A20` | A1=0 A2=0 | rise | 741.63 | 802.88 | +61.24 | +8.26 | 1014.44 | 1089.58 |
| `Y_B1_A10_A21` | A1=0 A2=1 | fall | 218.89 | 218.76 | -0.13 | -0.06 | 276.76 | 276.76 |
| `Y_B1_A10_A21` | A1=0 A2=1 | rise | 1010.69 | 1098.32 | +87.62 | +8.67 | 1367.45 | 1472.35 |
| `Y_B1_A11_A20` | A1=1 A2=0 | fall | 219.26 | 219.13 | -0.13 | -0.06 | 281.60 | 281.60 |
| `Y_B1_A11_A20` | A1=1 A2=0 | rise | 1032.79 | 1122.35 | +89.56 | +8.67 | 1384.65 | 1491.03 |

### sky130_fd_sc_hd__mux2i_1

5 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X0 | 49.9 | 1.800 | 0.704 | A0=1 A1=0 S=0 |
| X2 | 49.9 | 1.800 | 0.704 | A0=0 A1=0 S=1 |
| X4 | 49.9 | 1.800 | 0.704 | A0=0 A1=0 S=0 |
| X5 | 49.9 | 1.800 | 0.704 | A0=1 A1=1 S=1 |
| X6 | 49.9 | 1.800 | 0.704 | A0=0 A1=1 S=0 |

Largest load 0.06867 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A0_A10_S0` | A1=0 S=0 | fall | 398.43 | 397.78 | -0.65 | -0.16 | 512.56 | 512.02 |
| `Y_A0_A10_S0` | A1=0 S=0 | rise | 1087.57 | 1181.53 | +93.96 | +8.64 | 1501.84 | 1615.27 |
| `Y_A0_A11_S0` | A1=1 S=0 | fall | 388.58 | 388.35 | -0.23 | -0.06 | 518.08 | 518.09 |
| `Y_A0_A11_S0` | A1=1 S=0 | rise | 1118.04 | 1215.04 | +97.00 | +8.68 | 1494.84 | 1609.78 |
| `Y_A1_A00_S1` | A0=0 S=1 | fall | 403.95 | 403.12 | -0.83 | -0.21 | 515.25 | 514.49 |
| `Y_A1_A00_S1` | A0=0 S=1 | rise | 1091.62 | 1185.86 | +94.23 | +8.63 | 1521.79 | 1636.20 |
| `Y_A1_A01_S1` | A0=1 S=1 | fall | 389.56 | 389.33 | -0.24 | -0.06 | 517.62 | 517.62 |
| `Y_A1_A01_S1` | A0=1 S=1 | rise | 1121.80 | 1219.06 | +97.25 | +8.67 | 1493.62 | 1608.62 |
| `Y_S_A00_A11` | A0=0 A1=1 | fall | 405.22 | 404.51 | -0.71 | -0.17 | 515.26 | 514.50 |
| `Y_S_A00_A11` | A0=0 A1=1 | rise | 1130.42 | 1227.52 | +97.10 | +8.59 | 1494.81 | 1609.77 |
| `Y_S_A01_A10` | A0=1 A1=0 | rise | 1154.03 | 1251.47 | +97.44 | +8.44 | 1493.63 | 1608.63 |
| `Y_S_A01_A10` | A0=1 A1=0 | fall | 459.76 | 462.69 | +2.93 | +0.64 | 512.56 | 512.03 |

### sky130_fd_sc_hd__fa_1

14 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X2 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=0 |
| X4 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=0 |
| X5 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=1 |
| X7 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=1 |
| X9 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=0 |
| X13 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=0 |
| X14 | 49.9 | 1.800 | 0.688 | A=0 B=1 CIN=0 |
| X15 | 49.9 | 1.800 | 0.688 | A=0 B=0 CIN=0 |
| X19 | 49.9 | 1.800 | 0.688 | A=1 B=0 CIN=1 |
| X20 | 49.9 | 1.800 | 0.688 | A=0 B=1 CIN=1 |
| X23 | 49.9 | 1.800 | 0.704 | A=0 B=0 CIN=1 |
| X24 | 49.9 | 1.800 | 0.688 | A=1 B=1 CIN=0 |
| X25 | 49.9 | 1.800 | 0.704 | A=1 B=1 CIN=1 |
| X26 | 49.9 | 1.800 | 0.688 | A=1 B=1 CIN=0 |

Largest load 0.1566 pF on COUT and 0.1557 pF on SUM. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `COUT_A_B0_CIN1` | B=0 CIN=1 | rise | 1306.59 | 1393.59 | +86.99 | +6.66 | 1660.17 | 1771.16 |
| `COUT_A_B0_CIN1` | B=0 CIN=1 | fall | 1052.25 | 1091.17 | +38.91 | +3.70 | 694.40 | 696.60 |
| `COUT_A_B1_CIN0` | B=1 CIN=0 | rise | 1307.40 | 1394.25 | +86.85 | +6.64 | 1660.56 | 1771.55 |
| `COUT_A_B1_CIN0` | B=1 CIN=0 | fall | 1042.52 | 1080.04 | +37.52 | +3.60 | 694.53 | 696.74 |
| `COUT_B_A0_CIN1` | A=0 CIN=1 | rise | 1296.04 | 1383.62 | +87.58 | +6.76 | 1660.19 | 1771.18 |
| `COUT_B_A0_CIN1` | A=0 CIN=1 | fall | 1019.07 | 1055.68 | +36.61 | +3.59 | 694.46 | 696.66 |
| `COUT_B_A1_CIN0` | A=1 CIN=0 | rise | 1297.39 | 1384.04 | +86.66 | +6.68 | 1660.57 | 1771.55 |
| `COUT_B_A1_CIN0` | A=1 CIN=0 | fall | 984.12 | 1014.74 | +30.63 | +3.11 | 700.92 | 703.69 |
| `COUT_CIN_A0_B1` | A=0 B=1 | rise | 1292.29 | 1379.94 | +87.66 | +6.78 | 1660.19 | 1771.18 |
| `COUT_CIN_A0_B1` | A=0 B=1 | fall | 987.37 | 1021.11 | +33.74 | +3.42 | 694.50 | 696.72 |
| `COUT_CIN_A1_B0` | A=1 B=0 | rise | 1290.76 | 1377.67 | +86.91 | +6.73 | 1660.15 | 1771.14 |
| `COUT_CIN_A1_B0` | A=1 B=0 | fall | 974.48 | 1004.61 | +30.13 | +3.09 | 701.34 | 704.25 |
| `SUM_A_B0_CIN0` | B=0 CIN=0 | rise | 1257.17 | 1342.85 | +85.68 | +6.82 | 1651.06 | 1761.47 |
| `SUM_A_B0_CIN0` | B=0 CIN=0 | fall | 1096.85 | 1139.84 | +42.99 | +3.92 | 698.38 | 700.89 |
| `SUM_A_B0_CIN1` | B=0 CIN=1 | fall | 946.59 | 969.53 | +22.94 | +2.42 | 679.06 | 680.08 |
| `SUM_A_B0_CIN1` | B=0 CIN=1 | rise | 1728.31 | 1851.38 | +123.07 | +7.12 | 1650.50 | 1760.86 |
| `SUM_A_B1_CIN0` | B=1 CIN=0 | fall | 934.73 | 954.21 | +19.48 | +2.08 | 682.74 | 684.30 |
| `SUM_A_B1_CIN0` | B=1 CIN=0 | rise | 1716.74 | 1837.19 | +120.45 | +7.02 | 1650.73 | 1761.10 |
| `SUM_A_B1_CIN1` | B=1 CIN=1 | rise | 1302.29 | 1388.51 | +86.23 | +6.62 | 1652.57 | 1763.12 |
| `SUM_A_B1_CIN1` | B=1 CIN=1 | fall | 895.97 | 923.27 | +27.29 | +3.05 | 680.43 | 681.51 |
| `SUM_B_A0_CIN0` | A=0 CIN=0 | rise | 1255.42 | 1341.21 | +85.79 | +6.83 | 1650.66 | 1761.04 |
| `SUM_B_A0_CIN0` | A=0 CIN=0 | fall | 1080.34 | 1122.54 | +42.20 | +3.91 | 699.44 | 701.96 |
| `SUM_B_A0_CIN1` | A=0 CIN=1 | fall | 968.34 | 994.91 | +26.57 | +2.74 | 680.17 | 681.30 |
| `SUM_B_A0_CIN1` | A=0 CIN=1 | rise | 1692.70 | 1813.37 | +120.67 | +7.13 | 1650.52 | 1760.87 |
| `SUM_B_A1_CIN0` | A=1 CIN=0 | fall | 922.45 | 941.58 | +19.13 | +2.07 | 682.73 | 684.20 |
| `SUM_B_A1_CIN0` | A=1 CIN=0 | rise | 1653.83 | 1766.58 | +112.75 | +6.82 | 1651.11 | 1761.51 |
| `SUM_B_A1_CIN1` | A=1 CIN=1 | rise | 1297.23 | 1383.26 | +86.04 | +6.63 | 1653.02 | 1763.50 |
| `SUM_B_A1_CIN1` | A=1 CIN=1 | fall | 861.09 | 885.11 | +24.02 | +2.79 | 679.06 | 680.08 |
| `SUM_CIN_A0_B0` | A=0 B=0 | rise | 1258.33 | 1344.76 | +86.43 | +6.87 | 1650.45 | 1760.81 |
| `SUM_CIN_A0_B0` | A=0 B=0 | fall | 1073.71 | 1116.67 | +42.95 | +4.00 | 698.71 | 701.23 |
| `SUM_CIN_A0_B1` | A=0 B=1 | fall | 964.72 | 990.96 | +26.24 | +2.72 | 680.44 | 681.51 |
| `SUM_CIN_A0_B1` | A=0 B=1 | rise | 1660.48 | 1777.18 | +116.69 | +7.03 | 1650.73 | 1761.10 |
| `SUM_CIN_A1_B0` | A=1 B=0 | fall | 928.18 | 950.74 | +22.56 | +2.43 | 679.06 | 680.08 |
| `SUM_CIN_A1_B0` | A=1 B=0 | rise | 1641.56 | 1753.16 | +111.60 | +6.80 | 1651.16 | 1761.57 |
| `SUM_CIN_A1_B1` | A=1 B=1 | rise | 1294.78 | 1380.71 | +85.93 | +6.64 | 1652.78 | 1763.29 |
| `SUM_CIN_A1_B1` | A=1 B=1 | fall | 843.88 | 864.61 | +20.73 | +2.46 | 682.58 | 684.01 |

### sky130_fd_sc_hd__ebufn_2

6 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X0 | 49.9 | 1.800 | 0.704 | A=1 TE_B=0 |
| X1 | 49.9 | 1.800 | 0.704 | A=1 TE_B=0 |
| X2 | 49.9 | 1.800 | 0.669 | A=0 TE_B=0 |
| X4 | 49.9 | 1.800 | 0.669 | A=0 TE_B=0 |
| X5 | 49.9 | 1.800 | 0.699 | A=0 TE_B=0 |
| X7 | 49.9 | 1.800 | 0.699 | A=0 TE_B=0 |

Largest load 0.1282 pF on Z. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Z_A_TE_B0` | TE_B=0 | rise | 1096.59 | 1187.95 | +91.35 | +8.33 | 1408.48 | 1516.70 |
| `Z_A_TE_B0` | TE_B=0 | fall | 481.54 | 488.34 | +6.80 | +1.41 | 473.61 | 473.85 |
| `Z_TE_B_enable_A0` | A=0 | fall | 444.17 | 449.39 | +5.21 | +1.17 | 473.54 | 473.75 |
| `Z_TE_B_enable_A1` | A=1 | rise | 1050.80 | 1141.04 | +90.24 | +8.59 | 1408.48 | 1516.70 |
| `Z_TE_B_disable_A0` | A=0 | rise | 46.66 | 46.58 | -0.08 | -0.17 |  |  |
| `Z_TE_B_disable_A1` | A=1 | fall | 36.15 | 37.20 | +1.05 | +2.91 |  |  |

### sky130_fd_sc_hd__clkinv_8

12 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X1 | 49.9 | 1.800 | 0.704 | A=0 |
| X4 | 49.9 | 1.800 | 0.704 | A=0 |
| X5 | 49.9 | 1.800 | 0.704 | A=0 |
| X6 | 49.9 | 1.800 | 0.704 | A=0 |
| X8 | 49.9 | 1.800 | 0.704 | A=0 |
| X10 | 49.9 | 1.800 | 0.704 | A=0 |
| X11 | 49.9 | 1.800 | 0.704 | A=0 |
| X13 | 49.9 | 1.800 | 0.704 | A=0 |
| X14 | 49.9 | 1.800 | 0.704 | A=0 |
| X16 | 49.9 | 1.800 | 0.704 | A=0 |
| X17 | 49.9 | 1.800 | 0.704 | A=0 |
| X18 | 49.9 | 1.800 | 0.704 | A=0 |

Largest load 1.382 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A` | none | fall | 905.31 | 905.07 | -0.24 | -0.03 | 1176.20 | 1176.20 |
| `Y_A` | none | rise | 864.51 | 926.93 | +62.42 | +7.22 | 1216.23 | 1297.47 |

## ss_100C_1v60_nbti10y

The base is ss_100C_1v60. Of its 44 decks 44 came from the cache, and of the aged corner's 44 decks 44 did. The stress records took 6 operating-point decks, 6 of them from the cache.

| cell | stressed pfets | unstressed pfets | dVt (mV) |
|---|---|---|---|
| nor2_1 | 2 | 0 | 49.9 |
| a21oi_2 | 6 | 0 | 49.9 |
| mux2i_1 | 5 | 0 | 49.9 |
| fa_1 | 14 | 0 | 49.9 |
| ebufn_2 | 6 | 0 | 49.9 |
| clkinv_8 | 12 | 0 | 49.9 |

### sky130_fd_sc_hd__nor2_1

2 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X0 | 49.9 | 1.800 | 0.782 | A=0 B=1 |
| X2 | 49.9 | 1.800 | 0.782 | A=0 B=0 |

Largest load 0.1755 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A_B0` | B=0 | fall | 885.39 | 884.89 | -0.50 | -0.06 | 1160.71 | 1160.19 |
| `Y_A_B0` | B=0 | rise | 3927.32 | 4375.90 | +448.58 | +11.42 | 5235.19 | 5775.53 |
| `Y_B_A0` | A=0 | fall | 877.50 | 877.27 | -0.23 | -0.03 | 1154.61 | 1154.61 |
| `Y_B_A0` | A=0 | rise | 3910.61 | 4358.20 | +447.60 | +11.45 | 5235.19 | 5775.53 |

### sky130_fd_sc_hd__a21oi_2

6 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X4 | 49.9 | 1.800 | 0.782 | A1=0 A2=0 B1=0 |
| X5 | 49.9 | 1.800 | 0.782 | A1=0 A2=0 B1=1 |
| X6 | 49.9 | 1.800 | 0.782 | A1=0 A2=0 B1=0 |
| X7 | 49.9 | 1.800 | 0.782 | A1=0 A2=0 B1=1 |
| X8 | 49.9 | 1.800 | 0.782 | A1=0 A2=0 B1=1 |
| X9 | 49.9 | 1.800 | 0.782 | A1=0 A2=0 B1=1 |

Largest load 0.2693 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A1_A21_B10` | A2=1 B1=0 | fall | 1245.85 | 1244.59 | -1.26 | -0.10 | 1634.34 | 1632.98 |
| `Y_A1_A21_B10` | A2=1 B1=0 | rise | 3042.97 | 3389.84 | +346.87 | +11.40 | 4023.75 | 4438.51 |
| `Y_A2_A11_B10` | A1=1 B1=0 | fall | 1253.63 | 1252.38 | -1.25 | -0.10 | 1634.34 | 1632.98 |
| `Y_A2_A11_B10` | A1=1 B1=0 | rise | 3072.05 | 3422.28 | +350.22 | +11.40 | 4048.45 | 4466.05 |
| `Y_B1_A10_A20` | A1=0 A2=0 | fall | 676.01 | 675.81 | -0.20 | -0.03 | 886.70 | 886.70 |
| `Y_B1_A10_A20` | A1=0 A2=0 | rise | 2189.62 | 2433.03 | +243.41 | +11.12 | 2970.71 | 3269.43 |
| `Y_B1_A10_A21` | A1=0 A2=1 | fall | 676.07 | 675.87 | -0.21 | -0.03 | 886.70 | 886.70 |
| `Y_B1_A10_A21` | A1=0 A2=1 | rise | 3006.31 | 3350.44 | +344.13 | +11.45 | 4023.75 | 4438.51 |
| `Y_B1_A11_A20` | A1=1 A2=0 | fall | 676.55 | 676.34 | -0.21 | -0.03 | 894.52 | 894.51 |
| `Y_B1_A11_A20` | A1=1 A2=0 | rise | 3039.15 | 3387.07 | +347.93 | +11.45 | 4048.45 | 4466.05 |

### sky130_fd_sc_hd__mux2i_1

5 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X0 | 49.9 | 1.800 | 0.782 | A0=1 A1=0 S=0 |
| X2 | 49.9 | 1.800 | 0.782 | A0=0 A1=0 S=1 |
| X4 | 49.9 | 1.800 | 0.782 | A0=0 A1=0 S=0 |
| X5 | 49.9 | 1.800 | 0.782 | A0=0 A1=1 S=1 |
| X6 | 49.9 | 1.800 | 0.782 | A0=0 A1=1 S=0 |

Largest load 0.1427 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A0_A10_S0` | A1=0 S=0 | fall | 1314.93 | 1313.79 | -1.14 | -0.09 | 1730.42 | 1729.42 |
| `Y_A0_A10_S0` | A1=0 S=0 | rise | 3193.07 | 3557.76 | +364.69 | +11.42 | 4318.46 | 4760.69 |
| `Y_A0_A11_S0` | A1=1 S=0 | fall | 1297.62 | 1297.21 | -0.41 | -0.03 | 1740.21 | 1740.23 |
| `Y_A0_A11_S0` | A1=1 S=0 | rise | 3238.38 | 3609.20 | +370.81 | +11.45 | 4307.62 | 4752.14 |
| `Y_A1_A00_S1` | A0=0 S=1 | fall | 1324.66 | 1323.17 | -1.49 | -0.11 | 1735.17 | 1733.74 |
| `Y_A1_A00_S1` | A0=0 S=1 | rise | 3198.82 | 3564.04 | +365.22 | +11.42 | 4348.23 | 4792.55 |
| `Y_A1_A01_S1` | A0=1 S=1 | fall | 1299.20 | 1298.78 | -0.42 | -0.03 | 1739.41 | 1739.41 |
| `Y_A1_A01_S1` | A0=1 S=1 | rise | 3243.72 | 3615.01 | +371.29 | +11.45 | 4306.18 | 4750.76 |
| `Y_S_A00_A11` | A0=0 A1=1 | fall | 1327.20 | 1325.89 | -1.31 | -0.10 | 1735.16 | 1733.74 |
| `Y_S_A00_A11` | A0=0 A1=1 | rise | 3258.66 | 3630.22 | +371.56 | +11.40 | 4307.44 | 4752.06 |
| `Y_S_A01_A10` | A0=1 A1=0 | rise | 3297.17 | 3669.24 | +372.07 | +11.28 | 4306.20 | 4750.79 |
| `Y_S_A01_A10` | A0=1 A1=0 | fall | 1406.21 | 1412.29 | +6.09 | +0.43 | 1730.42 | 1729.42 |

### sky130_fd_sc_hd__fa_1

14 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X2 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=0 |
| X4 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=0 |
| X5 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=1 |
| X7 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=1 |
| X9 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=0 |
| X13 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=0 |
| X14 | 49.9 | 1.800 | 0.803 | A=0 B=1 CIN=0 |
| X15 | 49.9 | 1.800 | 0.803 | A=0 B=0 CIN=0 |
| X19 | 49.9 | 1.800 | 0.803 | A=1 B=0 CIN=1 |
| X20 | 49.9 | 1.800 | 0.803 | A=0 B=1 CIN=1 |
| X23 | 49.9 | 1.800 | 0.782 | A=0 B=0 CIN=1 |
| X24 | 49.9 | 1.800 | 0.803 | A=1 B=1 CIN=0 |
| X25 | 49.9 | 1.800 | 0.782 | A=1 B=1 CIN=1 |
| X26 | 49.9 | 1.800 | 0.803 | A=1 B=1 CIN=0 |

Largest load 0.341 pF on COUT and 0.3395 pF on SUM. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `COUT_A_B0_CIN1` | B=0 CIN=1 | rise | 3736.51 | 4095.93 | +359.42 | +9.62 | 4896.31 | 5353.30 |
| `COUT_A_B0_CIN1` | B=0 CIN=1 | fall | 2605.41 | 2699.79 | +94.38 | +3.62 | 2253.05 | 2255.12 |
| `COUT_A_B1_CIN0` | B=1 CIN=0 | rise | 3738.38 | 4097.50 | +359.12 | +9.61 | 4897.22 | 5354.21 |
| `COUT_A_B1_CIN0` | B=1 CIN=0 | fall | 2589.22 | 2680.60 | +91.37 | +3.53 | 2252.02 | 2254.13 |
| `COUT_B_A0_CIN1` | A=0 CIN=1 | rise | 3716.88 | 4077.49 | +360.61 | +9.70 | 4895.79 | 5352.73 |
| `COUT_B_A0_CIN1` | A=0 CIN=1 | fall | 2543.31 | 2631.42 | +88.11 | +3.46 | 2253.18 | 2255.26 |
| `COUT_B_A1_CIN0` | A=1 CIN=0 | rise | 3719.68 | 4078.47 | +358.79 | +9.65 | 4897.23 | 5354.22 |
| `COUT_B_A1_CIN0` | A=1 CIN=0 | fall | 2487.88 | 2563.69 | +75.81 | +3.05 | 2254.08 | 2256.85 |
| `COUT_CIN_A0_B1` | A=0 B=1 | rise | 3711.58 | 4072.38 | +360.79 | +9.72 | 4895.79 | 5352.73 |
| `COUT_CIN_A0_B1` | A=0 B=1 | fall | 2492.10 | 2573.96 | +81.86 | +3.28 | 2252.02 | 2254.12 |
| `COUT_CIN_A1_B0` | A=1 B=0 | rise | 3707.58 | 4066.89 | +359.31 | +9.69 | 4896.31 | 5353.30 |
| `COUT_CIN_A1_B0` | A=1 B=0 | fall | 2475.07 | 2550.02 | +74.95 | +3.03 | 2254.24 | 2257.10 |
| `SUM_A_B0_CIN0` | B=0 CIN=0 | rise | 3641.14 | 3997.41 | +356.27 | +9.78 | 4876.38 | 5331.50 |
| `SUM_A_B0_CIN0` | B=0 CIN=0 | fall | 2699.31 | 2804.75 | +105.44 | +3.91 | 2255.97 | 2258.91 |
| `SUM_A_B0_CIN1` | B=0 CIN=1 | fall | 2441.51 | 2497.01 | +55.49 | +2.27 | 2239.17 | 2240.35 |
| `SUM_A_B0_CIN1` | B=0 CIN=1 | rise | 4471.43 | 4918.69 | +447.26 | +10.00 | 4874.90 | 5329.90 |
| `SUM_A_B1_CIN0` | B=1 CIN=0 | fall | 2424.34 | 2472.99 | +48.64 | +2.01 | 2238.80 | 2240.39 |
| `SUM_A_B1_CIN0` | B=1 CIN=0 | rise | 4451.10 | 4892.85 | +441.75 | +9.92 | 4875.44 | 5330.48 |
| `SUM_A_B1_CIN1` | B=1 CIN=1 | rise | 3733.89 | 4091.19 | +357.29 | +9.57 | 4879.68 | 5335.09 |
| `SUM_A_B1_CIN1` | B=1 CIN=1 | fall | 2334.35 | 2400.82 | +66.47 | +2.85 | 2241.36 | 2242.66 |
| `SUM_B_A0_CIN0` | A=0 CIN=0 | rise | 3639.15 | 3995.79 | +356.63 | +9.80 | 4875.45 | 5330.49 |
| `SUM_B_A0_CIN0` | A=0 CIN=0 | fall | 2663.29 | 2765.57 | +102.29 | +3.84 | 2257.68 | 2260.65 |
| `SUM_B_A0_CIN1` | A=0 CIN=1 | fall | 2474.18 | 2537.52 | +63.34 | +2.56 | 2240.99 | 2242.42 |
| `SUM_B_A0_CIN1` | A=0 CIN=1 | rise | 4404.66 | 4845.38 | +440.72 | +10.01 | 4874.95 | 5329.96 |
| `SUM_B_A1_CIN0` | A=1 CIN=0 | fall | 2401.74 | 2449.60 | +47.86 | +1.99 | 2239.02 | 2240.48 |
| `SUM_B_A1_CIN0` | A=1 CIN=0 | rise | 4343.27 | 4766.91 | +423.64 | +9.75 | 4876.21 | 5331.31 |
| `SUM_B_A1_CIN1` | A=1 CIN=1 | rise | 3724.27 | 4081.27 | +357.01 | +9.59 | 4880.08 | 5335.34 |
| `SUM_B_A1_CIN1` | A=1 CIN=1 | fall | 2275.50 | 2334.21 | +58.71 | +2.58 | 2239.17 | 2240.36 |
| `SUM_CIN_A0_B0` | A=0 B=0 | rise | 3644.75 | 4002.67 | +357.92 | +9.82 | 4874.95 | 5329.96 |
| `SUM_CIN_A0_B0` | A=0 B=0 | fall | 2654.44 | 2758.46 | +104.02 | +3.92 | 2256.71 | 2259.67 |
| `SUM_CIN_A0_B1` | A=0 B=1 | fall | 2468.44 | 2531.21 | +62.76 | +2.54 | 2241.37 | 2242.66 |
| `SUM_CIN_A0_B1` | A=0 B=1 | rise | 4352.27 | 4784.53 | +432.26 | +9.93 | 4875.44 | 5330.48 |
| `SUM_CIN_A1_B0` | A=1 B=0 | fall | 2407.19 | 2461.76 | +54.58 | +2.27 | 2239.17 | 2240.36 |
| `SUM_CIN_A1_B0` | A=1 B=0 | rise | 4326.07 | 4747.36 | +421.29 | +9.74 | 4876.33 | 5331.44 |
| `SUM_CIN_A1_B1` | A=1 B=1 | rise | 3718.93 | 4075.62 | +356.68 | +9.59 | 4879.98 | 5335.30 |
| `SUM_CIN_A1_B1` | A=1 B=1 | fall | 2246.28 | 2297.89 | +51.62 | +2.30 | 2238.98 | 2240.42 |

### sky130_fd_sc_hd__ebufn_2

6 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X0 | 49.9 | 1.800 | 0.782 | A=1 TE_B=0 |
| X1 | 49.9 | 1.800 | 0.782 | A=1 TE_B=0 |
| X2 | 49.9 | 1.800 | 0.762 | A=0 TE_B=0 |
| X4 | 49.9 | 1.800 | 0.762 | A=0 TE_B=0 |
| X5 | 49.9 | 1.800 | 0.779 | A=0 TE_B=0 |
| X7 | 49.9 | 1.800 | 0.779 | A=0 TE_B=0 |

Largest load 0.2666 pF on Z. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Z_A_TE_B0` | TE_B=0 | rise | 3172.70 | 3527.18 | +354.48 | +11.17 | 4117.51 | 4542.23 |
| `Z_A_TE_B0` | TE_B=0 | fall | 1388.42 | 1402.44 | +14.02 | +1.01 | 1606.36 | 1606.80 |
| `Z_TE_B_enable_A0` | A=0 | fall | 1336.60 | 1347.29 | +10.69 | +0.80 | 1606.36 | 1606.80 |
| `Z_TE_B_enable_A1` | A=1 | rise | 3095.43 | 3448.03 | +352.60 | +11.39 | 4117.51 | 4542.23 |
| `Z_TE_B_disable_A0` | A=0 | rise | 75.43 | 75.29 | -0.14 | -0.19 |  |  |
| `Z_TE_B_disable_A1` | A=1 | fall | 56.85 | 60.24 | +3.38 | +5.95 |  |  |

### sky130_fd_sc_hd__clkinv_8

12 pfets are stressed and no pfet is left unstressed.

| device | dVt (mV) | \|Vgs\| (V) | \|Vth\| (V) | state of the largest shift |
|---|---|---|---|---|
| X1 | 49.9 | 1.800 | 0.782 | A=0 |
| X4 | 49.9 | 1.800 | 0.782 | A=0 |
| X5 | 49.9 | 1.800 | 0.782 | A=0 |
| X6 | 49.9 | 1.800 | 0.782 | A=0 |
| X8 | 49.9 | 1.800 | 0.782 | A=0 |
| X10 | 49.9 | 1.800 | 0.782 | A=0 |
| X11 | 49.9 | 1.800 | 0.782 | A=0 |
| X13 | 49.9 | 1.800 | 0.782 | A=0 |
| X14 | 49.9 | 1.800 | 0.782 | A=0 |
| X16 | 49.9 | 1.800 | 0.782 | A=0 |
| X17 | 49.9 | 1.800 | 0.782 | A=0 |
| X18 | 49.9 | 1.800 | 0.782 | A=0 |

Largest load 2.825 pF on Y. Delays and slews in ps.

| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |
|---|---|---|---|---|---|---|---|---|
| `Y_A` | none | fall | 3044.39 | 3043.95 | -0.44 | -0.01 | 4035.80 | 4035.80 |
| `Y_A` | none | rise | 2411.62 | 2657.05 | +245.43 | +10.18 | 3373.76 | 3688.61 |

## Largest and smallest change

At tt_025C_1v80_nbti10y the largest delay change is +8.68% (+97.00 ps, 1118.04 to 1215.04 ps) on the rise of mux2i_1 `Y_A0_A11_S0` and the smallest is -0.21% (-0.83 ps, 403.95 to 403.12 ps) on the fall of mux2i_1 `Y_A1_A00_S1`.

At ss_100C_1v60_nbti10y the largest delay change is +11.45% (+370.81 ps, 3238.38 to 3609.20 ps) on the rise of mux2i_1 `Y_A0_A11_S0` and the smallest is -0.19% (-0.14 ps, 75.43 to 75.29 ps) on the rise of ebufn_2 `Z_TE_B_disable_A0`.
