# The ring against OpenSTA

Written by `reports/ring.tcl` from the ring record of `bin/lagchar run` at commit 73228d1. The 11-stage nor2_1 ring is simulated with each corner's shifts, supply and bias (2 ps largest step, three periods skipped and five averaged), and OpenSTA times the open chain of the same stages on that corner's library, B held low, the last output loaded with the A pin capacitance and the first input slew iterated to the chain's own output slew. The predicted period is the rising-start path plus the falling-start path. The fresh ring and the ring aged in its own stopped state must lie within 10% of their prediction. The other two are reported.

| comparison | library | ring (ns) | OpenSTA (ns) | error | bound |
|---|---|---|---|---|---|
| fresh | tt_025C_1v80.lib | 1.658100 | 1.702347 | +2.67% | met |
| own_state | ring_tt_025C_1v80_nbti10y.lib | 1.694211 | 1.740259 | +2.72% | met |
| every_pfet | tt_025C_1v80_nbti10y.lib | 1.745326 | 1.798266 | +3.03% | none |
| bias | tt_025C_1v80_rbb0v60.lib | 1.819527 | 1.862280 | +2.35% | none |

## Stages, fresh

OpenSTA settled the input slews in 2 iterations and loaded the last stage with 2.4442 fF. Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage.

| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |
|---|---|---|---|---|
| 1 | 51.50 / 51.74 | 103.24 / 99.00 | 32.66 / 35.61 | 92.33 / 93.07 |
| 2 | 51.50 / 51.74 | 103.26 / 99.00 | 32.66 / 35.60 | 92.33 / 93.07 |
| 3 | 51.50 / 51.74 | 103.26 / 99.00 | 32.66 / 35.59 | 92.33 / 93.06 |
| 4 | 51.50 / 51.73 | 103.26 / 99.00 | 32.66 / 35.60 | 92.33 / 93.06 |
| 5 | 51.50 / 51.73 | 103.26 / 99.00 | 32.66 / 35.61 | 92.33 / 93.07 |
| 6 | 51.50 / 51.73 | 103.26 / 99.00 | 32.66 / 35.61 | 92.33 / 93.07 |
| 7 | 51.50 / 51.74 | 103.26 / 99.00 | 32.66 / 35.61 | 92.33 / 93.07 |
| 8 | 51.50 / 51.74 | 103.26 / 99.00 | 32.66 / 35.59 | 92.33 / 93.07 |
| 9 | 51.50 / 51.74 | 103.26 / 99.00 | 32.66 / 35.59 | 92.33 / 93.06 |
| 10 | 51.50 / 51.73 | 103.26 / 99.00 | 32.66 / 35.61 | 92.33 / 93.07 |
| 11 | 51.45 / 51.73 | 103.26 / 99.00 | 32.62 / 35.61 | 92.33 / 93.08 |

## Stages, own_state

OpenSTA settled the input slews in 2 iterations and loaded the last stage with 2.4239 fF. Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage.

| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |
|---|---|---|---|---|
| 1 | 51.89 / 51.86 | 106.30 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 2 | 51.89 / 51.86 | 106.32 / 102.15 | 32.95 / 35.66 | 94.27 / 94.97 |
| 3 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 4 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 5 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 6 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 7 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 8 | 51.89 / 51.86 | 106.32 / 102.15 | 32.95 / 35.66 | 94.27 / 94.97 |
| 9 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.66 | 94.27 / 94.97 |
| 10 | 51.89 / 51.86 | 106.32 / 102.16 | 32.95 / 35.67 | 94.27 / 94.97 |
| 11 | 51.84 / 51.86 | 106.32 / 102.16 | 32.90 / 35.66 | 94.27 / 94.97 |
