# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.9458 | 0.9458 | 4.02 | 4 | schematic |
| pulling_spread | ppm | 4.107 | 4.107 | 4.107 | 1 | schematic |
| tia_phase_margin | deg | 56.13 | 56.49 | 57.28 | 4 | schematic |
| duty | % | 49.51 | 49.53 | 50.18 | 4 | schematic |
| duty_mismatch | % | 48.46 |  | 50.63 | 20 | schematic |
| drive_level | uW | 0.02285 | 0.04332 | 0.09006 | 4 | schematic |
| supply_power | uW | 567.3 | 567.3 | 567.3 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 3.346 | 3.346 | 3.346 | 1 | schematic |
| sustains | % | 3.048 | 3.346 | 4.601 | 4 | schematic |
| driver_phase_margin | deg | 67.59 | 70.46 | 72.39 | 4 | schematic |
| powerup | us | 3.839 | 4.847 | 7.313 | 4 | schematic |
| pulling_stretch | ppm | 0.9458 | 0.9458 | 4.02 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -64.9 | -61.68 | -58.51 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -19.87 | -13.92 | -8.534 | 4 | schematic |
| phi_agreement | deg | 0.02104 | 0.05872 | 0.3714 | 4 | schematic |
| start_gain |  | 6.204 | 7.888 | 18.93 | 4 | schematic |
| start_gain_mismatch |  | 6.307 |  | 8.525 | 20 | schematic |
| start_time | ms | 1.264 | 1.801 | 2.342 | 4 | schematic |
| tia_headroom | V | 0.2123 | 0.3978 | 0.5271 | 4 | schematic |
| tia_floor | V | 0.2493 | 0.2884 | 0.3558 | 4 | schematic |
| tia_symmetry | % | 0.6657 | 0.7367 | 0.7894 | 4 | schematic |
| powerup_spurious | % | 0.4189 | 0.6369 | 3.238 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.44 | 57.66 | 58.45 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 49.95 | 49.95 | 50.23 | 4 | layout |
