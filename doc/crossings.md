# Crossings

Written by `make crossings` (tools/crossings.sh) on 2026-12-27. Each block's shortest bench ran once at each
crossing of crossings/crossings.toml, by the command shown, with the TIA and the comparator as their reduced extractions and the other blocks as
schematics. Missed rows and failed runs are kept.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typ_rc | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs_rc | ss | 1.2 V | 27 C | bcs |
| ff_wcs_rc | ff | 1.2 V | 27 C | wcs |

## tia_loop

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_typ_rc --out build/crossings/tia_loop.ss_cold_typ_rc` (exit 0)

```
tia_loop ss_cold_typ_rc: vin_dc=0.48491
  vout_dc=0.48251
  supply_ua=466.87
  rin_ohm=65.855
  xin_ohm=21.919
  zt_ohm=901.37
  z_t_deg=-6.677
  phase_margin_deg=57.435
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 57.4347 deg (at least 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low --out build/crossings/tia_loop.ff_hot_low` (exit 0)

```
tia_loop ff_hot_low: vin_dc=0.32448
  vout_dc=0.31056
  supply_ua=598.93
  rin_ohm=61.698
  xin_ohm=22.467
  zt_ohm=928.93
  z_t_deg=-6.544
  phase_margin_deg=56.75
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.75 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45268
  vout_dc=0.44411
  supply_ua=543.17
  rin_ohm=62.729
  xin_ohm=20.95
  zt_ohm=822.97
  z_t_deg=-6.0714
  phase_margin_deg=56.681
  unity_mhz=165.96
row tia_phase_margin
  met on the schematic: 56.6811 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.3775
  vout_dc=0.36013
  supply_ua=630.64
  rin_ohm=48.123
  xin_ohm=16.633
  zt_ohm=1029.3
  z_t_deg=-5.8099
  phase_margin_deg=56.819
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.8193 deg (at least 55) at ff_wcs_rc
```

## comp_tran

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_typ_rc --out build/crossings/comp_tran.ss_cold_typ_rc` (exit 0)

```
comp_tran ss_cold_typ_rc: idd_ua=96.836
  rest_qd_v=0.57548
  rest_qdb_v=0.57548
  rest_q_v=0.57655
  gain_vv=46.507
  lead_deg=35.267
  pre_vv=8.6269
  pre_deg=35.032
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.116e-06..1.1173e-06
  tqf=1.0848e-06..1.086e-06
  qdhi=1.0627..1.0727
  qdlo=0.099834..0.13197
  qr1=1.1688e-06..1.1767e-06
  qr2=1.1808e-06..1.1838e-06
  qf1=1.1413e-06..1.1464e-06
  qf2=1.1497e-06..1.1528e-06
  br1=1.1376e-06..1.1454e-06
  br2=1.1495e-06..1.1526e-06
  bf1=1.1724e-06..1.1776e-06
  bf2=1.181e-06..1.1839e-06
  cr1=1.1495e-06..1.1497e-06
  cr5=1.3986e-06..1.3987e-06
  clkhi=0.54221..0.54503
  supply=1.08
  icomp=-9.932e-05..-9.7249e-05
  delay_ns=-3.5775
  skew_ns=0.153
  edge_ns=4.125 and 14 more
row comp_duty
  met on the schematic: 50.2047 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=121.08
  rest_qd_v=0.81474
  rest_qdb_v=0.81474
  rest_q_v=0.8238
  gain_vv=21.348
  lead_deg=30.968
  pre_vv=6.1618
  pre_deg=32.182
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1149e-06..1.1161e-06
  tqf=1.0837e-06..1.0848e-06
  qdhi=1.053..1.0744
  qdlo=0.44933..0.56126
  qr1=1.1672e-06..1.1701e-06
  qr2=1.1802e-06..1.1833e-06
  qf1=1.1395e-06..1.1449e-06
  qf2=1.149e-06..1.1531e-06
  br1=1.1359e-06..1.1389e-06
  br2=1.1489e-06..1.1521e-06
  bf1=1.1705e-06..1.1761e-06
  bf2=1.1802e-06..1.1842e-06
  cr1=1.1485e-06..1.1501e-06
  cr5=1.3976e-06..1.3992e-06
  clkhi=0.48913..0.53133
  supply=1.08
  icomp=-0.00012096..-0.00012091
  delay_ns=-4.7805
  skew_ns=0.171
  edge_ns=10.115 and 14 more
row comp_duty
  met on the schematic: 49.1976 % (at least 45
  at most 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_bcs_rc --out build/crossings/comp_tran.ss_bcs_rc` (exit 0)

```
comp_tran ss_bcs_rc: idd_ua=114.15
  rest_qd_v=0.72702
  rest_qdb_v=0.72702
  rest_q_v=0.72871
  gain_vv=24.083
  lead_deg=30.542
  pre_vv=5.8827
  pre_deg=31.028
  t0=1.1208e-06..1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1146e-06..1.1159e-06
  tqf=1.0834e-06..1.0846e-06
  qdhi=1.1269..1.1871
  qdlo=0.26721..0.44872
  qr1=1.1627e-06..1.1665e-06
  qr2=1.1811e-06..1.1869e-06
  qf1=1.137e-06..1.1445e-06
  qf2=1.1492e-06..1.1516e-06
  br1=1.1315e-06..1.1351e-06
  br2=1.1498e-06..1.1559e-06
  bf1=1.1678e-06..1.1756e-06
  bf2=1.1805e-06..1.1827e-06
  cr1=1.1484e-06..1.149e-06
  cr5=1.3975e-06..1.398e-06
  clkhi=0.58067..0.5961
  supply=1.2
  icomp=-0.00011371..-0.00011338
  delay_ns=-4.9185
  skew_ns=0.199
  edge_ns=18.469 and 14 more
row comp_duty
  met on the schematic: 49.675 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=125.47
  rest_qd_v=0.87563
  rest_qdb_v=0.87563
  rest_q_v=0.89435
  gain_vv=50.316
  lead_deg=36.088
  pre_vv=10.074
  pre_deg=36.953
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1149e-06..1.1159e-06
  tqf=1.0837e-06..1.0847e-06
  qdhi=1.1921..1.1969
  qdlo=0.41711..0.49071
  qr1=1.1714e-06..1.1768e-06
  qr2=1.1795e-06..1.1807e-06
  qf1=1.1413e-06..1.1452e-06
  qf2=1.1476e-06..1.1503e-06
  br1=1.1402e-06..1.1455e-06
  br2=1.1483e-06..1.1495e-06
  bf1=1.1724e-06..1.1764e-06
  bf2=1.1789e-06..1.1814e-06
  cr1=1.1475e-06..1.1481e-06
  cr5=1.3965e-06..1.3971e-06
  clkhi=0.57638..0.60793
  supply=1.2
  icomp=-0.00012521..-0.00012514
  delay_ns=-4.892
  skew_ns=0.128
  edge_ns=2.79 and 14 more
row comp_duty
  met on the schematic: 50.6605 % (at least 45
  at most 55) at ff_wcs_rc
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=104.84
  gain_vv=0.018485
  vbc=-8.5785e-10
  vbs=-2.0514e-09
  qbc=1.2444e-07
  qbs=2.6691e-07
  nbc=2.7291e-13
  nbs=-1.0114e-13
  cbc=-3.4261e-13
  cbs=1.4185e-13
  vac=-6.3497e-10
  vas=-1.934e-09
  iac=-1.5467e-12
  ias=-2.687e-11
  high=0.1045
  low=0.088826
  ipeak=0.00010829
  t_fall=1.0856e-06
  t_rise=1.1169e-06
  t_next=1.1479e-06
  top_max=0.10448
  top_min=0.10238
  bottom_max=0.090414
  bottom_min=0.088874
  zout_re_ohm=4.8295
  zout_im_ohm=8.0168
  swing_mv=15.673
  flat_pct=13.437
  crystal_ua=108.29
  delay_ns=0.39802 and 7 more
row driver_phase_margin
  met on the schematic: 68.4184 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=241.83
  gain_vv=0.010907
  vbc=-8.3895e-10
  vbs=-1.5636e-09
  qbc=9.6844e-08
  qbs=1.5015e-07
  nbc=2.1105e-13
  nbs=-1.0845e-13
  cbc=-2.612e-13
  cbs=1.3907e-13
  vac=-6.529e-10
  vas=-1.1111e-09
  iac=-4.0963e-12
  ias=-1.7331e-11
  high=0.24525
  low=0.23475
  ipeak=7.1569e-05
  t_fall=1.0845e-06
  t_rise=1.1157e-06
  t_next=1.1467e-06
  top_max=0.24525
  top_min=0.243
  bottom_max=0.23582
  bottom_min=0.23475
  zout_re_ohm=27.128
  zout_im_ohm=4.3232
  swing_mv=10.502
  flat_pct=21.437
  crystal_ua=71.569
  delay_ns=0.79662 and 7 more
row driver_phase_margin
  met on the schematic: 82.8378 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=164.96
  gain_vv=0.014378
  vbc=-1.0363e-09
  vbs=-1.5863e-09
  qbc=1.4584e-07
  qbs=2.0153e-07
  nbc=1.9698e-13
  nbs=-1.162e-13
  cbc=-2.655e-13
  cbs=1.7172e-13
  vac=-8.3363e-10
  vas=-1.4823e-09
  iac=-5.7643e-12
  ias=-2.2365e-11
  high=0.16704
  low=0.15458
  ipeak=9.3097e-05
  t_fall=1.0841e-06
  t_rise=1.1155e-06
  t_next=1.1464e-06
  top_max=0.16704
  top_min=0.16548
  bottom_max=0.15528
  bottom_min=0.15458
  zout_re_ohm=6.5485
  zout_im_ohm=7.3721
  swing_mv=12.462
  flat_pct=12.514
  crystal_ua=93.097
  delay_ns=0.47334 and 7 more
row driver_phase_margin
  met on the schematic: 66.3177 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=267.6
  gain_vv=0.015928
  vbc=-1.1829e-09
  vbs=-2.1994e-09
  qbc=1.2482e-07
  qbs=1.9683e-07
  nbc=3.096e-13
  nbs=-1.5789e-13
  cbc=-3.6707e-13
  cbs=1.9639e-13
  vac=-9.0838e-10
  vas=-1.6372e-09
  iac=-7.5993e-12
  ias=-3.1276e-11
  high=0.27117
  low=0.25639
  ipeak=0.00013058
  t_fall=1.0843e-06
  t_rise=1.1155e-06
  t_next=1.1466e-06
  top_max=0.27117
  top_min=0.26778
  bottom_max=0.25752
  bottom_min=0.2564
  zout_re_ohm=18.986
  zout_im_ohm=4.1643
  swing_mv=14.784
  flat_pct=22.931
  crystal_ua=130.58
  delay_ns=0.71061 and 7 more
row driver_phase_margin
  met on the schematic: 81.5409 deg (at least 45) at ff_wcs_rc
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 0)

```
c0_loop ss_cold_typ_rc: worst_db=-13.561
  peak_db=-7.3549
row c0_loop
  met on the schematic: -13.5609 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-25.615
  peak_db=-20.6
row c0_loop
  met on the schematic: -25.6149 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-15.694
  peak_db=-12.05
row c0_loop
  met on the schematic: -15.6942 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 0)

```
c0_loop ff_wcs_rc: worst_db=-16.468
  peak_db=-9.613
row c0_loop
  met on the schematic: -16.4685 dB (at most -6) at ff_wcs_rc
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 0)

```
kloop ss_cold_typ_rc: k=10.114
  k_phase_deg=-1.74
  rtot_small_ohm=75.279
  limit_ua=109.12
  t90_ms=1.4523
row start_gain
  met on the schematic: 10.1144 (at least 5) at ss_cold_typ_rc
row start_time
  met on the schematic: 1.45226 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=2.9723
  k_phase_deg=6.0509
  rtot_small_ohm=92.215
  limit_ua=71.746
  t90_ms=2.5828
row start_gain
  missed on the schematic: 2.97227 (at least 5) at ff_hot_low
row start_time
  met on the schematic: 2.5828 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 1)

```
kloop ss_bcs_rc: k=3.9065
  k_phase_deg=8.6395
  rtot_small_ohm=74.807
  limit_ua=89.821
  t90_ms=2.4811
row start_gain
  missed on the schematic: 3.9065 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 2.48113 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=14.223
  k_phase_deg=3.4944
  rtot_small_ohm=67.458
  limit_ua=124.21
  t90_ms=1.4688
row start_gain
  met on the schematic: 14.2235 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.46882 ms (at most 2.7) at ff_wcs_rc
```
