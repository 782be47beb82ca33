# Results

This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last
`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run
simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads
schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.

## figxtal

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| pulling | ppm | 0.5538 | 0.5538 | 4.704 | 4 | schematic |
| pulling_spread | ppm | 2.418 | 2.418 | 2.418 | 1 | schematic |
| tia_phase_margin | deg | 56.3 | 56.3 | 57.48 | 4 | schematic |
| duty | % | 48.59 | 49.06 | 49.78 | 4 | schematic |
| duty_mismatch | % | 48.23 |  | 50.41 | 20 | schematic |
| drive_level | uW | 0.02695 | 0.04369 | 0.07144 | 4 | schematic |
| supply_power | uW | 592.4 | 592.4 | 592.4 | 1 | schematic |
| oscillates_tt | MHz | 16.06 | 16.06 | 16.06 | 1 | schematic |
| oscillates | MHz | 16.06 | 16.06 | 16.06 | 4 | schematic |
| sustains_tt | % | 3.837 | 3.837 | 3.837 | 1 | schematic |
| sustains | % | 3.445 | 3.837 | 3.837 | 4 | schematic |
| driver_phase_margin | deg | 67.03 | 70.85 | 73.52 | 4 | schematic |
| powerup | us | 4.227 | 5.287 | 7.406 | 4 | schematic |
| pulling_stretch | ppm | 0.5538 | 0.5538 | 4.704 | 4 | schematic |
| phase_noise_1k | dBc/Hz | -63.15 | -60.82 | -58.35 | 4 | schematic |
| crystal_q | % | 0.01833 | 0.01833 | 0.01833 | 4 | configured |
| c0_loop | dB | -15.49 | -12.7 | -7.702 | 4 | schematic |
| phi_agreement | deg | 0.2075 | 0.7121 | 1.623 | 4 | schematic |
| start_gain |  | 7.916 | 9.689 | 16.39 | 4 | schematic |
| start_gain_mismatch |  | 8.761 |  | 11.11 | 20 | schematic |
| start_time | ms | 1.179 | 1.554 | 2.064 | 4 | schematic |
| tia_headroom | V | 0.2291 | 0.3975 | 0.5345 | 4 | schematic |
| tia_floor | V | 0.2654 | 0.288 | 0.3863 | 4 | schematic |
| tia_symmetry | % | 0.4157 | 0.5448 | 0.6328 | 4 | schematic |
| overtone_race | dB | 32.8 | 61.95 | 106 | 4 | schematic |
| powerup_spurious | % | 0.4055 | 0.7303 | 1.618 | 4 | schematic |

## xo_tia

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| tia_phase_margin | deg | 57.5 | 57.5 | 58.66 | 4 | layout |

## xo_comp

| row | unit | min | typ | max | runs | view |
|---|---|---|---|---|---|---|
| comp_duty | % | 48.39 | 49.93 | 50.18 | 4 | layout |
