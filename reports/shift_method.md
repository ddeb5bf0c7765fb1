# Threshold shift method

Written by `reports/shift_method.tcl` from the cached result of its own ngspice run, read on 2026-12-21 07:16 UTC on commit dd52fa7 with uncommitted changes (deck `decks/pfet_iv.sp`). One sky130_fd_pr__pfet_01v8_hvt with W = 1 um and L = 0.15 um was simulated at tt_025C_1v80 (tt models, 25 C) with source and body at 0 V. Vgs was swept from 0 to -1.8 V in 1 mV steps at Vds of -0.05 V and -1.8 V, for shifts dVt of 0, 50, 150, 200 mV. Each shift was applied in two ways. The series source sits between the gate terminal and the device and raises the inner gate by dVt. The instance `delvto` of the BSIM4 device inside the kit's subcircuit is set with `alter @m.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]` to the kit's own value (-0.014 V at this size) less dVt. A pfet's vth0 is negative, so a lower delvto makes its threshold magnitude larger.

A threshold shift of dVt is what a measurement sees as the Id(Vgs) curve moved by dVt along Vgs, so each curve is compared with the fresh one moved that way, Id_ref(Vgs) = Id_fresh(Vgs + dVt). The fresh curve is swept up to +0.25 V so that this reference is simulated at every point. The largest shift, 200 mV, is the bound of the stress stage, which stops a run whose stress record shifts any device further.

## Criterion

Id must agree with the reference within 1% wherever |Id_ref| is above 1 nA. The threshold is taken at constant current, where |Id| = 100 nA x W/L = 667 nA, with log|Id| interpolated linearly between sweep points, and it must move by dVt within 1 mV. The fresh thresholds are -0.8970 V at |Vds| = 0.05 V and -0.7695 V at 1.80 V.

## Results

The Id error is (Id - Id_ref) / |Id_ref| at the worst point where |Id_ref| is above 1 nA. The threshold error is the threshold move less dVt, negative where the threshold moved by less than dVt.

| method | dVt (mV) | \|Vds\| (V) | worst Id error (%) | at Vgs (V) | threshold error (mV) | pass |
|---|---|---|---|---|---|---|
| series source | 0 | 0.05 | 0 | -1.800 | 0 | yes |
| series source | 0 | 1.80 | 0 | -1.800 | 0 | yes |
| series source | 50 | 0.05 | +2.6e-13 | -0.563 | -6.9e-14 | yes |
| series source | 50 | 1.80 | +2.4e-13 | -0.564 | -6.9e-14 | yes |
| series source | 150 | 0.05 | +2.4e-13 | -0.694 | +2.8e-14 | yes |
| series source | 150 | 1.80 | +2.3e-13 | -0.688 | +2.8e-14 | yes |
| series source | 200 | 0.05 | +2.6e-13 | -0.713 | +5.6e-14 | yes |
| series source | 200 | 1.80 | -1.0e-09 | -1.800 | -5.6e-14 | yes |
| instance delvto | 0 | 0.05 | 0 | -1.800 | 0 | yes |
| instance delvto | 0 | 1.80 | 0 | -1.800 | 0 | yes |
| instance delvto | 50 | 0.05 | +5.5541 | -0.562 | -4.0711 | no |
| instance delvto | 50 | 1.80 | +6.4468 | -0.549 | -4.2089 | no |
| instance delvto | 150 | 0.05 | +15.2486 | -0.662 | -10.3345 | no |
| instance delvto | 150 | 1.80 | +18.1376 | -0.642 | -11.1449 | no |
| instance delvto | 200 | 0.05 | +18.9607 | -0.712 | -12.4093 | no |
| instance delvto | 200 | 1.80 | +22.8847 | -0.689 | -13.7228 | no |

## Choice

The series source passes at every shift and drain voltage and is the chosen method. Its worst Id error is -1.0e-09% (dVt = 200 mV, |Vds| = 1.80 V, Vgs = -1.800 V) and its worst threshold error is -6.9e-14 mV (dVt = 50 mV, |Vds| = 0.05 V).

With the instance delvto the worst Id error is +22.88% (dVt = 200 mV, |Vds| = 1.80 V) and the worst threshold error is -13.72 mV (dVt = 200 mV, |Vds| = 1.80 V).
