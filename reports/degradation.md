# Degradation of the ring against stress time and reverse bias

Written by `reports/degradation.tcl` from `build/study/full.tcl` of `bin/lagchar study` at commit e5255ee. The 11-stage nor2_1 ring is aged in its stopped state (B high, every output low), in which only the pfet on A is stressed, with the example law of `config/stress.tcl` (A 0.0187, gamma 3, Ea 0.13 eV, n 1/6) at 100 C, for 10 stress times from 1 s to 10 years and reverse bias from 0 to 1 V, and measured at tt and 25 C. At constant supply the bias is on while stressed and off while measured. At constant speed it stays on, at the supply that gives the ring its fresh period without bias. Under `vg gate` the stress voltage is the pfet's |Vgs|, under `vg overdrive` |Vgs| less its threshold from the body-effect fit at the stress temperature (Vt0 0.7474 V, gamma_b 0.3522, phi_s 0.735 V). The degradation rate is the loss of frequency against the fresh ring at the same measuring conditions, in percent. CI runs the same study on the reduced grid of the README.

## Rate at 10 years (%)

| RBB (V) | constant-speed supply (V) | constant supply, vg gate | constant supply, vg overdrive | constant speed, vg gate | constant speed, vg overdrive |
|---|---|---|---|---|---|
| 0 | 1.800000 | 2.131 | 0.407 | 2.131 | 0.407 |
| 0.2 | 1.828711 | 2.131 | 0.363 | 2.154 | 0.379 |
| 0.4 | 1.855078 | 2.131 | 0.327 | 2.177 | 0.356 |
| 0.6 | 1.879687 | 2.131 | 0.296 | 2.202 | 0.337 |
| 0.8 | 1.901953 | 2.131 | 0.269 | 2.228 | 0.321 |
| 1.0 | 1.923047 | 2.131 | 0.245 | 2.255 | 0.306 |

## Log law, S (% per decade)

f(t) = S log10(t + 1) through the origin, by least squares with the 3.15576e+08 s point held out and predicted. Our shift grows as t^(1/6), which is not linear in log t, so the residual is a result of the law and not noise.

| RBB (V) | constant supply, vg gate | constant supply, vg overdrive | constant speed, vg gate | constant speed, vg overdrive |
|---|---|---|---|---|
| 0 | 0.1575 (rms 0.230, held out +0.792) | 0.0306 (rms 0.043, held out +0.146) | 0.1575 (rms 0.230, held out +0.792) | 0.0306 (rms 0.043, held out +0.146) |
| 0.2 | 0.1575 (rms 0.230, held out +0.792) | 0.0274 (rms 0.039, held out +0.131) | 0.1588 (rms 0.233, held out +0.804) | 0.0286 (rms 0.040, held out +0.136) |
| 0.4 | 0.1575 (rms 0.230, held out +0.792) | 0.0246 (rms 0.035, held out +0.117) | 0.1601 (rms 0.236, held out +0.817) | 0.0268 (rms 0.038, held out +0.128) |
| 0.6 | 0.1575 (rms 0.230, held out +0.792) | 0.0223 (rms 0.031, held out +0.106) | 0.1615 (rms 0.239, held out +0.829) | 0.0254 (rms 0.036, held out +0.121) |
| 0.8 | 0.1575 (rms 0.230, held out +0.792) | 0.0203 (rms 0.029, held out +0.097) | 0.1630 (rms 0.242, held out +0.842) | 0.0242 (rms 0.034, held out +0.115) |
| 1.0 | 0.1575 (rms 0.230, held out +0.792) | 0.0185 (rms 0.026, held out +0.088) | 0.1646 (rms 0.245, held out +0.856) | 0.0231 (rms 0.033, held out +0.110) |

## Square-root law

S(RBB) = a sqrt(RBB + b) + c, b by a search of fixed steps from 0 to 4 V, a and c by least squares at each step. A series whose spread is no larger than twice the uncertainty of its S values is refused (`doc/method.rst`).

| series | S at 0 V | S at 1 V | fit |
|---|---|---|---|
| constant supply, vg gate | 0.1575 | 0.1575 (+0.0%) | refused: the spread of S, 0, is within its fit noise of 0.002127 (twice the largest standard error) |
| constant supply, vg overdrive | 0.0306 | 0.0185 (-39.6%) | a -0.02007, b 0.270 V, c 0.04109, rms 3.54e-05 |
| constant speed, vg gate | 0.1575 | 0.1646 (+4.5%) | a 0.02995, b 4.000 V, c 0.09745, rms 1.61e-04, b at the high end of its search |
| constant speed, vg overdrive | 0.0306 | 0.0231 (-24.7%) | a -0.01200, b 0.220 V, c 0.03629, rms 2.79e-05 |

## Against the lead paper

The lead paper measured about 4 times more degradation at 1 V than at 0 V at constant speed, 77% less at constant supply, and fitted S(RBB) = -2.47 sqrt(RBB) + 4.09 (sections 4.1 and 4.2). These are comparisons, not bounds. Its ring was a 65 nm thin-BOX SOI test chip stressed at 80 C, ours is sky130 bulk with an example law whose constants the kit does not give. Each Vg definition flattens one of the paper's trends by construction: under `vg gate` the stressed pfet sees the full supply at every bias, so S cannot move at constant supply, and the overdrive falls as the threshold rises with bias. RBB beyond 0.6 V puts more than the rated 1.95 V across a pfet's gate oxide (2.8 V between gate and body at 1 V), so the points at 0.8 and 1 V lie outside the kit's rating.

From 0 to 1 V our S changes by 1.00 times under constant supply, vg gate, 0.60 times under constant supply, vg overdrive, 1.04 times under constant speed, vg gate, 0.75 times under constant speed, vg overdrive.
