# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.9979 | 0.9979 | 4.223 | 4 | schematic |
| tia_phase_margin | deg | 57.48 | 57.69 | 58.47 | 4 | schematic |
| duty | % | 49.43 | 49.54 | 50.07 | 4 | schematic |
| duty_mismatch | % | 48.78 |  | 50.08 | 20 | schematic |
| drive_level | uW | 0.02331 | 0.04374 | 0.08831 | 4 | schematic |
| supply_power | uW | 568 | 568 | 568 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 3.341 | 3.341 | 3.341 | 1 | schematic |
| sustains | % | 3.146 | 3.341 | 4.617 | 4 | schematic |
| driver_phase_margin | deg | 67.3 | 70.3 | 72.3 | 4 | schematic |
| powerup | us | 3.774 | 4.791 | 7.305 | 4 | schematic |
| pulling_stretch | ppm | 0.9979 | 0.9979 | 4.223 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -64.75 | -61.52 | -58.31 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -18.69 | -12.86 | -7.16 | 4 | schematic |
| phi_agreement | deg | 0.004885 | 0.3407 | 1.564 | 4 | schematic |
| start_gain |  | 7.914 | 10.27 | 25.2 | 4 | schematic |
| start_gain_mismatch |  | 8.824 |  | 11.33 | 20 | schematic |
| start_time | ms | 1.224 | 1.635 | 2.192 | 4 | schematic |
| tia_headroom | V | 0.2123 | 0.3975 | 0.5277 | 4 | schematic |
| tia_floor | V | 0.2508 | 0.2879 | 0.3556 | 4 | schematic |
| tia_symmetry | % | 0.5964 | 0.7707 | 0.8744 | 4 | schematic |
| powerup_spurious | % | 0.3534 | 0.6363 | 3.125 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.48 | 57.69 | 58.47 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 50.03 | 50.03 | 50.26 | 4 | layout |
