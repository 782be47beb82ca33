# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.212 | 0.212 | 4.773 | 4 | schematic |
| pulling_spread | ppm | 2.994 | 2.994 | 2.994 | 1 | schematic |
| tia_phase_margin | deg | 55.93 | 56.3 | 57.04 | 4 | schematic |
| duty | % | 47.28 | 47.28 | 48.72 | 4 | schematic |
| duty_mismatch | % | 46.2 |  | 48.32 | 20 | schematic |
| drive_level | uW | 0.02266 | 0.04396 | 0.09247 | 4 | schematic |
| supply_power | uW | 567.9 | 567.9 | 567.9 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 3.558 | 3.558 | 3.558 | 1 | schematic |
| sustains | % | 3.106 | 3.558 | 4.674 | 4 | schematic |
| driver_phase_margin | deg | 67.92 | 70.68 | 72.55 | 4 | schematic |
| powerup | us | 3.839 | 4.852 | 7.318 | 4 | schematic |
| pulling_stretch | ppm | 0.212 | 0.212 | 4.773 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -64.95 | -61.72 | -58.56 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -18.21 | -17.41 | -6.304 | 4 | schematic |
| phi_agreement | deg | 0.339 | 0.4416 | 0.9852 | 4 | schematic |
| start_gain |  | 5.789 | 7.341 | 17.39 | 4 | schematic |
| start_gain_mismatch |  | 6.051 |  | 8.284 | 20 | schematic |
| start_time | ms | 1.203 | 1.777 | 2.277 | 4 | schematic |
| tia_headroom | V | 0.2132 | 0.3972 | 0.5261 | 4 | schematic |
| tia_floor | V | 0.2473 | 0.2874 | 0.3576 | 4 | schematic |
| tia_symmetry | % | 0.6523 | 0.8358 | 0.9056 | 4 | schematic |
| overtone_race | dB | 19.69 | 65.51 | 122.7 | 4 | schematic |
| powerup_spurious | % | 0.3381 | 0.5162 | 1.692 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.24 | 57.48 | 58.21 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 48.08 | 48.08 | 48.77 | 4 | layout |
