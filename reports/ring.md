# The ring against OpenSTA

Written by `reports/ring.tcl` from the ring record of `bin/lagchar run` at commit 7cfe4d9. The 11-stage nor2_1 ring is simulated with each corner's shifts, supply and bias (2 ps largest step, three periods skipped and five averaged), and OpenSTA times the open chain of the same stages on that corner's library, B held low, the last output loaded with the A pin capacitance and the first input slew iterated to the chain's own output slew. The predicted period is the rising-start path plus the falling-start path. The fresh ring and the ring aged in its own stopped state must lie within 10% of their prediction. The other two are reported.

| comparison | library | ring (ns) | OpenSTA (ns) | error | bound |
|---|---|---|---|---|---|
| fresh | tt_025C_1v80.lib | 1.658100 | 1.742026 | +5.06% | met |
| own_state | ring_tt_025C_1v80_nbti10y.lib | 1.694211 | 1.781698 | +5.16% | met |
| every_pfet | tt_025C_1v80_nbti10y.lib | 1.745326 | 1.842159 | +5.55% | none |
| bias | tt_025C_1v80_rbb0v60.lib | 1.819527 | 1.912719 | +5.12% | none |

## Stages, fresh

OpenSTA settled the input slews in 2 iterations and loaded the last stage with 2.6508 fF. Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage.

| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |
|---|---|---|---|---|
| 1 | 51.58 / 51.74 | 107.16 / 99.00 | 32.74 / 35.61 | 96.63 / 93.07 |
| 2 | 51.58 / 51.74 | 106.54 / 99.00 | 32.74 / 35.60 | 96.63 / 93.07 |
| 3 | 51.58 / 51.74 | 106.54 / 99.00 | 32.74 / 35.59 | 96.63 / 93.06 |
| 4 | 51.58 / 51.73 | 106.54 / 99.00 | 32.74 / 35.60 | 96.63 / 93.06 |
| 5 | 51.58 / 51.73 | 106.54 / 99.00 | 32.74 / 35.61 | 96.63 / 93.07 |
| 6 | 51.58 / 51.73 | 106.54 / 99.00 | 32.74 / 35.61 | 96.63 / 93.07 |
| 7 | 51.58 / 51.74 | 106.54 / 99.00 | 32.74 / 35.61 | 96.63 / 93.07 |
| 8 | 51.58 / 51.74 | 106.54 / 99.00 | 32.74 / 35.59 | 96.63 / 93.07 |
| 9 | 51.58 / 51.74 | 106.54 / 99.00 | 32.74 / 35.59 | 96.63 / 93.06 |
| 10 | 51.58 / 51.73 | 106.54 / 99.00 | 32.74 / 35.61 | 96.63 / 93.07 |
| 11 | 53.65 / 51.73 | 106.54 / 99.00 | 34.28 / 35.61 | 96.63 / 93.08 |

## Stages, own_state

OpenSTA settled the input slews in 2 iterations and loaded the last stage with 2.6334 fF. Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage.

| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |
|---|---|---|---|---|
| 1 | 51.98 / 51.86 | 110.42 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 2 | 51.98 / 51.86 | 109.74 / 102.15 | 33.04 / 35.66 | 98.74 / 94.97 |
| 3 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 4 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 5 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 6 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 7 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 8 | 51.98 / 51.86 | 109.74 / 102.15 | 33.04 / 35.66 | 98.74 / 94.97 |
| 9 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.66 | 98.74 / 94.97 |
| 10 | 51.98 / 51.86 | 109.74 / 102.16 | 33.04 / 35.67 | 98.74 / 94.97 |
| 11 | 54.11 / 51.86 | 109.74 / 102.16 | 34.61 / 35.66 | 98.74 / 94.97 |
