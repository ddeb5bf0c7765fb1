# The ring against OpenSTA

Written by `reports/ring.tcl` from the ring record of `bin/lagchar run` at commit b67a40b. The 11-stage nor2_1 ring is simulated with each corner's shifts, supply and bias (2 ps largest step, three periods skipped and five averaged), and OpenSTA times the open chain of the same stages on that corner's library, B held low, the last output loaded with the A pin capacitance and the first input slew iterated to the chain's own output slew. The predicted period is the rising-start path plus the falling-start path. The fresh ring and the ring aged in its own stopped state must lie within 10% of their prediction. The other two are reported.

| comparison | library | ring (ns) | OpenSTA (ns) | error | bound |
|---|---|---|---|---|---|
| fresh | tt_025C_1v80.lib | 1.658100 | 1.778155 | +7.24% | met |
| own_state | ring_tt_025C_1v80_nbti10y.lib | 1.694211 | 1.819556 | +7.40% | met |
| every_pfet | tt_025C_1v80_nbti10y.lib | 1.745326 | 1.882253 | +7.85% | none |
| bias | tt_025C_1v80_rbb0v60.lib | 1.819527 | 1.959683 | +7.70% | none |

## Stages, fresh

OpenSTA settled the input slews in 2 iterations and loaded the last stage with 2.8466 fF. Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage.

| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |
|---|---|---|---|---|
| 1 | 51.54 / 51.74 | 110.85 / 99.00 | 32.76 / 35.61 | 100.71 / 93.07 |
| 2 | 51.54 / 51.74 | 109.62 / 99.00 | 32.76 / 35.60 | 100.71 / 93.07 |
| 3 | 51.54 / 51.74 | 109.62 / 99.00 | 32.76 / 35.59 | 100.71 / 93.06 |
| 4 | 51.54 / 51.73 | 109.62 / 99.00 | 32.76 / 35.60 | 100.71 / 93.06 |
| 5 | 51.54 / 51.73 | 109.62 / 99.00 | 32.76 / 35.61 | 100.71 / 93.07 |
| 6 | 51.54 / 51.73 | 109.62 / 99.00 | 32.76 / 35.61 | 100.71 / 93.07 |
| 7 | 51.54 / 51.74 | 109.62 / 99.00 | 32.76 / 35.61 | 100.71 / 93.07 |
| 8 | 51.54 / 51.74 | 109.62 / 99.00 | 32.76 / 35.59 | 100.71 / 93.07 |
| 9 | 51.54 / 51.74 | 109.62 / 99.00 | 32.76 / 35.59 | 100.71 / 93.06 |
| 10 | 51.54 / 51.73 | 109.62 / 99.00 | 32.76 / 35.61 | 100.71 / 93.07 |
| 11 | 55.72 / 51.73 | 109.62 / 99.00 | 35.85 / 35.61 | 100.71 / 93.08 |

## Stages, own_state

OpenSTA settled the input slews in 2 iterations and loaded the last stage with 2.8322 fF. Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage.

| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |
|---|---|---|---|---|
| 1 | 51.95 / 51.86 | 114.31 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 2 | 51.95 / 51.86 | 112.95 / 102.15 | 33.06 / 35.66 | 102.97 / 94.97 |
| 3 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 4 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 5 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 6 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 7 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 8 | 51.95 / 51.86 | 112.95 / 102.15 | 33.06 / 35.66 | 102.97 / 94.97 |
| 9 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.66 | 102.97 / 94.97 |
| 10 | 51.95 / 51.86 | 112.95 / 102.16 | 33.06 / 35.67 | 102.97 / 94.97 |
| 11 | 56.26 / 51.86 | 112.95 / 102.16 | 36.24 / 35.66 | 102.97 / 94.97 |
