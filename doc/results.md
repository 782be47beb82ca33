# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.5462 | 0.5462 | 4.697 | 4 | schematic |
| pulling_spread | ppm | 1.584 | 1.584 | 1.584 | 1 | schematic |
| tia_phase_margin | deg | 56.31 | 56.31 | 57.48 | 4 | schematic |
| duty | % | 48.59 | 49.07 | 49.78 | 4 | schematic |
| duty_mismatch | % | 48.17 |  | 50.39 | 20 | schematic |
| drive_level | uW | 0.02716 | 0.0442 | 0.07181 | 4 | schematic |
| supply_power | uW | 593.2 | 593.2 | 593.2 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 3.832 | 3.832 | 3.832 | 1 | schematic |
| sustains | % | 3.444 | 3.832 | 3.832 | 4 | schematic |
| driver_phase_margin | deg | 66.88 | 70.52 | 73.33 | 4 | schematic |
| powerup | us | 4.228 | 5.291 | 7.406 | 4 | schematic |
| pulling_stretch | ppm | 0.5462 | 0.5462 | 4.697 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -63.29 | -60.94 | -58.39 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -15.59 | -12.84 | -7.771 | 4 | schematic |
| phi_agreement | deg | 0.2145 | 0.7014 | 1.637 | 4 | schematic |
| start_gain |  | 7.945 | 9.739 | 16.39 | 4 | schematic |
| start_gain_mismatch |  | 8.929 |  | 11.05 | 20 | schematic |
| start_time | ms | 1.178 | 1.561 | 2.07 | 4 | schematic |
| tia_headroom | V | 0.2291 | 0.3972 | 0.5343 | 4 | schematic |
| tia_floor | V | 0.265 | 0.2873 | 0.3863 | 4 | schematic |
| tia_symmetry | % | 0.4244 | 0.5637 | 0.6383 | 4 | schematic |
| overtone_race | dB | 32.64 | 61.33 | 105.7 | 4 | schematic |
| powerup_spurious | % | 0.2644 | 0.2644 | 1.588 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.51 | 57.51 | 58.66 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 48.39 | 49.93 | 50.18 | 4 | layout |
