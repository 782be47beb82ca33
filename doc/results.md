# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.1776 | 0.1776 | 4.717 | 4 | schematic |
| pulling_spread | ppm | 2.771 | 2.771 | 2.771 | 1 | schematic |
| tia_phase_margin | deg | 57.81 | 58.18 | 58.56 | 4 | schematic |
| duty | % | 49.59 | 49.59 | 49.92 | 4 | schematic |
| duty_mismatch | % | 48.09 |  | 51.43 | 20 | schematic |
| drive_level | uW | 0.02522 | 0.04849 | 0.09972 | 4 | schematic |
| supply_power | uW | 605.5 | 605.5 | 605.5 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 4.13 | 4.13 | 4.13 | 1 | schematic |
| sustains | % | 3.617 | 4.13 | 4.74 | 4 | schematic |
| driver_phase_margin | deg | 67.26 | 70.27 | 72.28 | 4 | schematic |
| pulling_stretch | ppm | 0.1776 | 0.1776 | 4.717 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -64.09 | -59.86 | -19.8 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -12.45 | -12.45 | 18.87 | 4 | schematic |
| phi_agreement | deg | 0.1262 | 0.1262 | 1.156 | 4 | schematic |
| start_gain |  | 20.77 | 20.77 | 2932 | 4 | schematic |
| start_gain_mismatch |  | 15.89 |  | 24.26 | 20 | schematic |
| tia_headroom | V | 0.212 | 0.3942 | 0.5237 | 4 | schematic |
| tia_floor | V | 0.2416 | 0.2819 | 0.3549 | 4 | schematic |
| tia_symmetry | % | 0.3444 | 0.527 | 1.133 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.81 | 58.18 | 58.56 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 49.72 | 49.72 | 50.17 | 4 | schematic |
