# Body effect

Written by `reports/body_effect.tcl` from the cached results of its own ngspice runs, read on 2026-12-20 21:04 UTC on commit 775d056 (deck `decks/fet_body.sp`, pool folder `build/test/body_effect`). One sky130_fd_pr__pfet_01v8_hvt (W = 1 um, L = 0.15 um, 667 nA) and one sky130_fd_pr__nfet_01v8 (W = 0.42 um, L = 0.15 um, 280 nA) were simulated at tt_025C_1v80 (tt models, 25 C), each with its source at 0 V and its body moved away from the source by |Vsb| in the reverse direction (above the source for the pfet, below it for the nfet). The size of each is the one that most device lines of the six extracted cells carry.

The threshold is taken at constant current, where |Id| reaches 100 nA x W/L (the current after each device above), at |Vds| = 0.05 V. |Vgs| is swept from 0 to 1.80 V in 1 mV steps, and log|Id| is interpolated linearly between the two points around the crossing, as in the threshold shift study. Threshold magnitudes are used, so both devices take the same form of the relation.

## Fit

Each device's threshold magnitudes are fitted to the body-effect relation of "Measurements and Evaluations of Substrate Bias Dependence with Aging Degradation by NBTI" (section 2.1, equation 1), Vt = Vt0 + gamma_b * (sqrt(phi_s + Vsb) - sqrt(phi_s)). phi_s is searched from 0.3 to 1.2 V in 900 equal steps, Vt0 and gamma_b come from linear least squares at each step, and the step with the least sum of squares is kept. Every sweep point must lie within 2 mV of the relation.

| device | Vt0 (V) | gamma_b (V^0.5) | phi_s (V) | worst residual (mV) | at \|Vsb\| (V) | within 2 mV |
|---|---|---|---|---|---|---|
| pfet | 0.8970 | 0.3031 | 0.590 | -0.078 | 1.00 | yes |
| nfet | 0.7024 | 0.2580 | 0.300 | -2.572 | 1.00 | no |

The nfet misses the bound at 1 of 11 sweep points. Its phi_s sits at the low end of the search, 0.3 V, because its curve bends more sharply than the relation can with phi_s inside the search.

## Sweeps

The residual is the simulated threshold less the fitted relation.

| \|Vsb\| (V) | pfet \|Vt\| (V) | pfet residual (mV) | nfet \|Vt\| (V) | nfet residual (mV) |
|---|---|---|---|---|
| 0.00 | 0.8970 | +0.072 | 0.7012 | -1.235 |
| 0.10 | 0.9159 | -0.051 | 0.7233 | -1.007 |
| 0.20 | 0.9335 | -0.069 | 0.7433 | -0.244 |
| 0.30 | 0.9501 | -0.043 | 0.7615 | +0.566 |
| 0.40 | 0.9657 | -0.002 | 0.7781 | +1.191 |
| 0.50 | 0.9807 | +0.034 | 0.7934 | +1.514 |
| 0.60 | 0.9949 | +0.055 | 0.8073 | +1.477 |
| 0.70 | 1.0085 | +0.057 | 0.8201 | +1.053 |
| 0.80 | 1.0216 | +0.035 | 0.8319 | +0.234 |
| 0.90 | 1.0341 | -0.010 | 0.8427 | -0.977 |
| 1.00 | 1.0463 | -0.078 | 0.8527 | -2.572 |

## Points the fit never saw

Each device was also simulated at |Vsb| of 0.45 and 0.75 V, which the fit did not use, and its threshold there is compared with the relation fitted on the sweep alone.

| device | \|Vsb\| (V) | \|Vt\| (V) | relation (V) | residual (mV) | within the bound |
|---|---|---|---|---|---|
| pfet | 0.45 | 0.9733 | 0.9733 | +0.018 | yes |
| pfet | 0.75 | 1.0151 | 1.0150 | +0.048 | yes |
| nfet | 0.45 | 0.7859 | 0.7845 | +1.395 | yes |
| nfet | 0.75 | 0.8261 | 0.8255 | +0.693 | yes |

## Bias corners against tt_025C_1v80

Libraries read from `build/lib`. A cell's slowest arc is its largest cell_rise or cell_fall value at the 10 ps slew and the largest load over every timing group of the cell at tt_025C_1v80. The same group and table of each bias corner is read at the same point. Delays in ps.

| cell | slowest arc at tt_025C_1v80 | table | load (fF) | tt_025C_1v80 | tt_025C_1v80_rbb0v30 | change (%) | tt_025C_1v80_rbb0v60 | change (%) |
|---|---|---|---|---|---|---|---|---|
| nor2_1 | A to Y negative_unate combinational | cell_rise | 86.07 | 1362.03 | 1463.04 | +7.42 | 1566.33 | +15.00 |
| a21oi_2 | A2 to Y negative_unate combinational | cell_rise | 128.18 | 1054.42 | 1130.39 | +7.20 | 1208.34 | +14.60 |
| mux2i_1 | S to Y positive_unate combinational | cell_rise | 68.67 | 1154.03 | 1236.25 | +7.12 | 1320.43 | +14.42 |
| fa_1 | A to SUM negative_unate combinational when !B&CIN | cell_rise | 155.65 | 1728.31 | 1848.56 | +6.96 | 1967.84 | +13.86 |
| ebufn_2 | A to Z positive_unate combinational | cell_rise | 128.19 | 1096.59 | 1177.23 | +7.35 | 1258.95 | +14.81 |
| clkinv_8 | A to Y negative_unate combinational | cell_fall | 1381.54 | 905.31 | 957.45 | +5.76 | 998.18 | +10.26 |
