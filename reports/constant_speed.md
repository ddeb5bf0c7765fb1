# Constant speed

Written by `reports/constant_speed.tcl` from the records of `bin/lagchar constant_speed -corner tt_025C_1v80` (run of 366dcd5) and of the tt_025C_rbb0v60_cs build (run of 366dcd5), with the libraries of that build. The ring is 11 instrumented nor2_1 stages (`decks/ring.sp`) at tt and 25 C, its period the mean of five periods after three, with a largest step of 2.000 ps.

## Period against reverse body bias at 1.8 V

| RBB (V) | period (ns) | slower than without bias (%) |
|---|---|---|
| 0.0 | 1.658100 | 0.000 |
| 0.2 | 1.713352 | 3.332 |
| 0.4 | 1.767083 | 6.573 |
| 0.6 | 1.819527 | 9.736 |
| 0.8 | 1.870930 | 12.836 |
| 1.0 | 1.921528 | 15.887 |

## Supply for the fresh period

The supply in [1.8, 2.4] V at which the ring under bias runs at 1.658100 ns, to 0.05% of it.

| RBB (V) | supply (V) | steps | period (ns) | from the target (%) | VPB (V) |
|---|---|---|---|---|---|
| 0.3 | 1.842187 | 7 | 1.658021 | -0.0047 | 2.142187 |
| 0.6 | 1.879687 | 7 | 1.657729 | -0.0224 | 2.479687 |
| 1.0 | 1.923047 | 9 | 1.658506 | +0.0245 | 2.923047 |

No bisected supply passes the gate oxide's rated 1.95 V. Between a pfet's gate at VGND and its body the oxide sees VPB, which passes it at every bias shown.

## The corner tt_025C_rbb0v60_cs

The build bisected 1.879687 V at 0.6 V of bias in 7 steps, where the ring runs at 1.657729 ns against 1.658100 ns. Each cell's slowest arc at tt_025C_1v80 (the largest cell_rise or cell_fall at the 10 ps slew and the largest load) against the same point of tt_025C_rbb0v60_cs, in ps:

| cell | arc | table | load (fF) | tt_025C_1v80 | tt_025C_rbb0v60_cs | change (%) |
|---|---|---|---|---|---|---|
| nor2_1 | A to Y negative_unate combinational | cell_rise | 86.07 | 1362.03 | 1423.76 | +4.53 |
| a21oi_2 | A2 to Y negative_unate combinational | cell_rise | 128.18 | 1054.42 | 1098.63 | +4.19 |
| mux2i_1 | S to Y positive_unate combinational | cell_rise | 68.67 | 1154.03 | 1201.09 | +4.08 |
| fa_1 | A to SUM negative_unate combinational when !B&CIN | cell_rise | 155.65 | 1728.31 | 1807.43 | +4.58 |
| ebufn_2 | A to Z positive_unate combinational | cell_rise | 128.19 | 1096.59 | 1145.81 | +4.49 |
| clkinv_8 | A to Y negative_unate combinational | cell_fall | 1381.54 | 905.31 | 945.05 | +4.39 |
