# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.5315 | 0.5315 | 4.675 | 4 | schematic |
| pulling_spread | ppm | 1.583 | 1.583 | 1.583 | 1 | schematic |
| tia_phase_margin | deg | 56.31 | 56.31 | 57.48 | 4 | schematic |
| duty | % | 48.59 | 49.08 | 49.78 | 4 | schematic |
| duty_mismatch | % | 48.14 |  | 50.41 | 20 | schematic |
| drive_level | uW | 0.02715 | 0.04419 | 0.07178 | 4 | schematic |
| supply_power | uW | 593.2 | 593.2 | 593.2 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 3.83 | 3.83 | 3.83 | 1 | schematic |
| sustains | % | 3.443 | 3.83 | 3.83 | 4 | schematic |
| driver_phase_margin | deg | 66.88 | 70.52 | 73.33 | 4 | schematic |
| powerup | us | 4.228 | 5.291 | 7.406 | 4 | schematic |
| pulling_stretch | ppm | 0.5315 | 0.5315 | 4.675 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -63.29 | -60.94 | -58.38 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -15.58 | -12.82 | -7.763 | 4 | schematic |
| phi_agreement | deg | 0.2112 | 0.7039 | 1.636 | 4 | schematic |
| start_gain |  | 7.954 | 9.749 | 16.41 | 4 | schematic |
| start_gain_mismatch |  | 8.938 |  | 11.06 | 20 | schematic |
| start_time | ms | 1.178 | 1.561 | 2.069 | 4 | schematic |
| tia_headroom | V | 0.2291 | 0.3972 | 0.5343 | 4 | schematic |
| tia_floor | V | 0.265 | 0.2873 | 0.3863 | 4 | schematic |
| tia_symmetry | % | 0.4176 | 0.5684 | 0.6393 | 4 | schematic |
| overtone_race | dB | 32.22 | 60.97 | 105.5 | 4 | schematic |
| powerup_spurious | % | 0.2649 | 0.2649 | 1.59 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.51 | 57.51 | 58.66 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 48.41 | 49.93 | 50.18 | 4 | layout |
