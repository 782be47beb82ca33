# Crossings

Written by `make crossings` (tools/crossings.sh) on 2026-12-27. Each block's shortest bench, and the whole-core overtone bench, ran once at each
crossing of crossings/crossings.toml, by the command shown, with the TIA and the comparator as their reduced extractions and the other blocks as
schematics. Missed rows and failed runs are kept.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typ_rc | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs_rc | ss | 1.2 V | 27 C | bcs |
| ff_wcs_rc | ff | 1.2 V | 27 C | wcs |
| tt_cold_low | tt | 1.08 V | -40 C | typical |
| tt_cold_high | tt | 1.32 V | -40 C | typical |
| ff_cold_low | ff | 1.08 V | -40 C | typical |
| ss_cold_high | ss | 1.32 V | -40 C | typical |

## tia_loop

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_typ_rc --out build/crossings/tia_loop.ss_cold_typ_rc` (exit 0)

```
tia_loop ss_cold_typ_rc: vin_dc=0.48491
  vout_dc=0.48251
  supply_ua=466.87
  rin_ohm=66.427
  xin_ohm=21.36
  zt_ohm=907.49
  z_t_deg=-7.325
  phase_margin_deg=57.209
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 57.2092 deg (at least 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low --out build/crossings/tia_loop.ff_hot_low` (exit 0)

```
tia_loop ff_hot_low: vin_dc=0.32448
  vout_dc=0.31056
  supply_ua=599.09
  rin_ohm=62.703
  xin_ohm=21.489
  zt_ohm=938.45
  z_t_deg=-7.6441
  phase_margin_deg=56.59
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.5904 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45268
  vout_dc=0.44411
  supply_ua=543.17
  rin_ohm=63.395
  xin_ohm=20.252
  zt_ohm=829.38
  z_t_deg=-6.8729
  phase_margin_deg=56.508
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.5075 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.3775
  vout_dc=0.36013
  supply_ua=630.98
  rin_ohm=48.378
  xin_ohm=16.037
  zt_ohm=1036.4
  z_t_deg=-6.4006
  phase_margin_deg=56.608
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.608 deg (at least 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_low --out build/crossings/tia_loop.tt_cold_low` (exit 0)

```
tia_loop tt_cold_low: vin_dc=0.44243
  vout_dc=0.43635
  supply_ua=521.72
  rin_ohm=58.479
  xin_ohm=18.295
  zt_ohm=917
  z_t_deg=-6.7102
  phase_margin_deg=57.066
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 57.0665 deg (at least 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_high --out build/crossings/tia_loop.tt_cold_high` (exit 0)

```
tia_loop tt_cold_high: vin_dc=0.4614
  vout_dc=0.44547
  supply_ua=626.35
  rin_ohm=43.182
  xin_ohm=12.386
  zt_ohm=936.71
  z_t_deg=-5.2906
  phase_margin_deg=56.105
  unity_mhz=199.53
row tia_phase_margin
  met on the schematic: 56.1047 deg (at least 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_low --out build/crossings/tia_loop.ff_cold_low` (exit 0)

```
tia_loop ff_cold_low: vin_dc=0.40269
  vout_dc=0.39256
  supply_ua=571.54
  rin_ohm=49.684
  xin_ohm=15.929
  zt_ohm=926.88
  z_t_deg=-6.0838
  phase_margin_deg=56.758
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.7576 deg (at least 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_high --out build/crossings/tia_loop.ss_cold_high` (exit 0)

```
tia_loop ss_cold_high: vin_dc=0.5055
  vout_dc=0.49366
  supply_ua=574.66
  rin_ohm=47.068
  xin_ohm=13.214
  zt_ohm=932.44
  z_t_deg=-5.4913
  phase_margin_deg=55.675
  unity_mhz=190.55
row tia_phase_margin
  met on the schematic: 55.6752 deg (at least 55) at ss_cold_high
```

## comp_tran

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_typ_rc --out build/crossings/comp_tran.ss_cold_typ_rc` (exit 0)

```
comp_tran ss_cold_typ_rc: idd_ua=96.836
  rest_qd_v=0.57548
  rest_qdb_v=0.57548
  rest_q_v=0.57646
  gain_vv=42.151
  lead_deg=35.269
  pre_vv=8.5899
  pre_deg=35.374
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1165e-06..1.1175e-06
  tqf=1.0864e-06..1.0866e-06
  qdhi=1.0617..1.0723
  qdlo=0.18616..0.21994
  qr1=1.1718e-06..1.1778e-06
  qr2=1.1819e-06..1.187e-06
  qf1=1.1421e-06..1.1469e-06
  qf2=1.1525e-06..1.1565e-06
  br1=1.1408e-06..1.1467e-06
  br2=1.1497e-06..1.153e-06
  bf1=1.1719e-06..1.1775e-06
  bf2=1.1805e-06..1.1819e-06
  cr1=1.1516e-06..1.1535e-06
  cr5=1.4007e-06..1.4025e-06
  clkhi=0.51763..0.52015
  supply=1.08
  icomp=-9.9922e-05..-9.7566e-05
  delay_ns=-3.1775
  skew_ns=-0.231
  edge_ns=5.613 and 14 more
row comp_duty
  met on the schematic: 48.1621 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=121.08
  rest_qd_v=0.81469
  rest_qdb_v=0.81475
  rest_q_v=0.80583
  gain_vv=19.18
  lead_deg=30.967
  pre_vv=6.142
  pre_deg=32.38
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1159e-06..1.1164e-06
  tqf=1.0851e-06..1.0856e-06
  qdhi=1.0509..1.0743
  qdlo=0.52189..0.62065
  qr1=1.1712e-06..1.1741e-06
  qr2=1.1819e-06..1.1871e-06
  qf1=1.1401e-06..1.1455e-06
  qf2=1.1514e-06..1.1562e-06
  br1=1.1398e-06..1.1443e-06
  br2=1.149e-06..1.1525e-06
  bf1=1.1701e-06..1.1759e-06
  bf2=1.1796e-06..1.1814e-06
  cr1=1.1507e-06..1.1538e-06
  cr5=1.3998e-06..1.4029e-06
  clkhi=0.48241..0.51936
  supply=1.08
  icomp=-0.00012102..-0.000121
  delay_ns=-4.2215
  skew_ns=-0.303
  edge_ns=7.718 and 14 more
row comp_duty
  met on the schematic: 48.0893 % (at least 45
  at most 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_bcs_rc --out build/crossings/comp_tran.ss_bcs_rc` (exit 0)

```
comp_tran ss_bcs_rc: idd_ua=114.15
  rest_qd_v=0.72702
  rest_qdb_v=0.72702
  rest_q_v=0.72834
  gain_vv=22.174
  lead_deg=30.542
  pre_vv=5.8624
  pre_deg=31.181
  t0=1.1208e-06..1.1208e-06
  t1=1.0896e-06
  tqr=1.1153e-06..1.1162e-06
  tqf=1.0851e-06..1.0856e-06
  qdhi=1.1041..1.1865
  qdlo=0.37292..0.51142
  qr1=1.1661e-06..1.171e-06
  qr2=1.1829e-06..1.1901e-06
  qf1=1.1386e-06..1.1448e-06
  qf2=1.1517e-06..1.1546e-06
  br1=1.139e-06..1.1399e-06
  br2=1.15e-06..1.1554e-06
  bf1=1.1681e-06..1.1754e-06
  bf2=1.1796e-06..1.1803e-06
  cr1=1.1507e-06..1.1527e-06
  cr5=1.3997e-06..1.4017e-06
  clkhi=0.56421..0.58212
  supply=1.2
  icomp=-0.00011379..-0.00011342
  delay_ns=-4.3
  skew_ns=-0.528
  edge_ns=16.787 and 14 more
row comp_duty
  met on the schematic: 48.5096 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=125.47
  rest_qd_v=0.87557
  rest_qdb_v=0.87565
  rest_q_v=0.86452
  gain_vv=43.708
  lead_deg=36.088
  pre_vv=10.035
  pre_deg=37.388
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1155e-06..1.116e-06
  tqf=1.0849e-06..1.0854e-06
  qdhi=1.1921..1.1969
  qdlo=0.5226..0.55065
  qr1=1.1722e-06..1.1775e-06
  qr2=1.1805e-06..1.1834e-06
  qf1=1.1419e-06..1.1458e-06
  qf2=1.1495e-06..1.1547e-06
  br1=1.1422e-06..1.1465e-06
  br2=1.1484e-06..1.1498e-06
  bf1=1.1721e-06..1.1763e-06
  bf2=1.1785e-06..1.1802e-06
  cr1=1.1493e-06..1.1513e-06
  cr5=1.3983e-06..1.4004e-06
  clkhi=0.55505..0.58848
  supply=1.2
  icomp=-0.00012538..-0.00012525
  delay_ns=-4.4995
  skew_ns=-0.513
  edge_ns=3.706 and 14 more
row comp_duty
  met on the schematic: 49.0397 % (at least 45
  at most 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner tt_cold_low --out build/crossings/comp_tran.tt_cold_low` (exit 0)

```
comp_tran tt_cold_low: idd_ua=109.31
  rest_qd_v=0.63088
  rest_qdb_v=0.63088
  rest_q_v=0.63514
  gain_vv=43.955
  lead_deg=35.061
  pre_vv=8.4079
  pre_deg=35.451
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1157e-06..1.1166e-06
  tqf=1.0853e-06..1.0859e-06
  qdhi=1.066..1.0747
  qdlo=0.24517..0.27836
  qr1=1.1712e-06..1.1773e-06
  qr2=1.1812e-06..1.185e-06
  qf1=1.1414e-06..1.1461e-06
  qf2=1.1507e-06..1.1556e-06
  br1=1.141e-06..1.1465e-06
  br2=1.149e-06..1.1513e-06
  bf1=1.1714e-06..1.1767e-06
  bf2=1.1794e-06..1.1809e-06
  cr1=1.1501e-06..1.1519e-06
  cr5=1.3992e-06..1.401e-06
  clkhi=0.50364..0.52891
  supply=1.08
  icomp=-0.00010893..-0.00010813
  delay_ns=-3.9515
  skew_ns=-0.385
  edge_ns=4.626 and 14 more
row comp_duty
  met on the schematic: 48.9727 % (at least 45
  at most 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml comp_tran --corner tt_cold_high --out build/crossings/comp_tran.tt_cold_high` (exit 0)

```
comp_tran tt_cold_high: idd_ua=125.29
  rest_qd_v=0.86624
  rest_qdb_v=0.86625
  rest_q_v=0.86769
  gain_vv=50.768
  lead_deg=36.722
  pre_vv=9.508
  pre_deg=37.726
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1153e-06..1.1159e-06
  tqf=1.0847e-06..1.0851e-06
  qdhi=1.309..1.3158
  qdlo=0.45244..0.49165
  qr1=1.1715e-06..1.1771e-06
  qr2=1.1804e-06..1.1836e-06
  qf1=1.1409e-06..1.1453e-06
  qf2=1.1496e-06..1.1554e-06
  br1=1.1413e-06..1.1461e-06
  br2=1.1482e-06..1.1502e-06
  bf1=1.1712e-06..1.176e-06
  bf2=1.1784e-06..1.1802e-06
  cr1=1.149e-06..1.1511e-06
  cr5=1.3981e-06..1.4001e-06
  clkhi=0.60616..0.64488
  supply=1.32
  icomp=-0.00012533..-0.00012467
  delay_ns=-4.709
  skew_ns=-0.386
  edge_ns=4.304 and 14 more
row comp_duty
  met on the schematic: 48.8547 % (at least 45
  at most 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_cold_low --out build/crossings/comp_tran.ff_cold_low` (exit 0)

```
comp_tran ff_cold_low: idd_ua=116.05
  rest_qd_v=0.69928
  rest_qdb_v=0.69929
  rest_q_v=0.70735
  gain_vv=41.496
  lead_deg=35.516
  pre_vv=8.7363
  pre_deg=36.605
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1155e-06..1.1161e-06
  tqf=1.085e-06..1.0855e-06
  qdhi=1.0693..1.0761
  qdlo=0.34461..0.37766
  qr1=1.1714e-06..1.1773e-06
  qr2=1.1808e-06..1.1841e-06
  qf1=1.1412e-06..1.1457e-06
  qf2=1.15e-06..1.1555e-06
  br1=1.1414e-06..1.1464e-06
  br2=1.1486e-06..1.1504e-06
  bf1=1.1714e-06..1.1762e-06
  bf2=1.1787e-06..1.1804e-06
  cr1=1.1495e-06..1.1517e-06
  cr5=1.3986e-06..1.4008e-06
  clkhi=0.49264..0.52765
  supply=1.08
  icomp=-0.00011613..-0.00011542
  delay_ns=-4.4045
  skew_ns=-0.471
  edge_ns=4.281 and 14 more
row comp_duty
  met on the schematic: 48.8568 % (at least 45
  at most 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_high --out build/crossings/comp_tran.ss_cold_high` (exit 0)

```
comp_tran ss_cold_high: idd_ua=119.39
  rest_qd_v=0.79365
  rest_qdb_v=0.79365
  rest_q_v=0.79507
  gain_vv=57.444
  lead_deg=37.054
  pre_vv=9.8079
  pre_deg=37.39
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1152e-06..1.1161e-06
  tqf=1.0847e-06..1.0854e-06
  qdhi=1.3076..1.3147
  qdlo=0.34031..0.37139
  qr1=1.1708e-06..1.1773e-06
  qr2=1.1806e-06..1.1837e-06
  qf1=1.1408e-06..1.1456e-06
  qf2=1.1498e-06..1.1551e-06
  br1=1.141e-06..1.1463e-06
  br2=1.1485e-06..1.1504e-06
  bf1=1.1711e-06..1.1763e-06
  bf2=1.1787e-06..1.1803e-06
  cr1=1.1492e-06..1.1509e-06
  cr5=1.3982e-06..1.3999e-06
  clkhi=0.60979..0.64944
  supply=1.32
  icomp=-0.00011906..-0.00011829
  delay_ns=-4.4615
  skew_ns=-0.369
  edge_ns=4.273 and 14 more
row comp_duty
  met on the schematic: 49.2001 % (at least 45
  at most 55) at ss_cold_high
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=104.84
  gain_vv=0.018342
  vbc=-7.7542e-10
  vbs=-2.062e-09
  qbc=1.0798e-07
  qbs=2.6534e-07
  nbc=2.794e-13
  nbs=-8.8102e-14
  cbc=-3.3536e-13
  cbs=1.3989e-13
  vac=-5.5723e-10
  vas=-1.944e-09
  iac=-1.1954e-12
  ias=-2.6438e-11
  high=0.10482
  low=0.089179
  ipeak=0.00010647
  t_fall=1.0861e-06
  t_rise=1.1172e-06
  t_next=1.1484e-06
  top_max=0.10481
  top_min=0.10275
  bottom_max=0.090841
  bottom_min=0.089243
  zout_re_ohm=4.8257
  zout_im_ohm=8.0345
  swing_mv=15.645
  flat_pct=13.159
  crystal_ua=106.47
  delay_ns=0.26546 and 7 more
row driver_phase_margin
  met on the schematic: 68.6456 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=241.83
  gain_vv=0.010918
  vbc=-7.3718e-10
  vbs=-1.5829e-09
  qbc=8.2679e-08
  qbs=1.4982e-07
  nbc=2.1526e-13
  nbs=-9.2614e-14
  cbc=-2.5585e-13
  cbs=1.3094e-13
  vac=-5.6735e-10
  vas=-1.1375e-09
  iac=-3.4328e-12
  ias=-1.7041e-11
  high=0.24514
  low=0.235
  ipeak=6.9851e-05
  t_fall=1.0853e-06
  t_rise=1.1161e-06
  t_next=1.1475e-06
  top_max=0.24513
  top_min=0.24319
  bottom_max=0.23643
  bottom_min=0.235
  zout_re_ohm=27.046
  zout_im_ohm=4.5181
  swing_mv=10.133
  flat_pct=19.152
  crystal_ua=69.85
  delay_ns=0.6779 and 7 more
row driver_phase_margin
  met on the schematic: 82.9804 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=164.96
  gain_vv=0.014369
  vbc=-9.4891e-10
  vbs=-1.6315e-09
  qbc=1.274e-07
  qbs=2.0366e-07
  nbc=2.0402e-13
  nbs=-1.0364e-13
  cbc=-2.636e-13
  cbs=1.6638e-13
  vac=-7.5025e-10
  vas=-1.524e-09
  iac=-5.1182e-12
  ias=-2.2278e-11
  high=0.16718
  low=0.15499
  ipeak=9.2131e-05
  t_fall=1.085e-06
  t_rise=1.1157e-06
  t_next=1.1472e-06
  top_max=0.16718
  top_min=0.16576
  bottom_max=0.1559
  bottom_min=0.155
  zout_re_ohm=6.529
  zout_im_ohm=7.4177
  swing_mv=12.194
  flat_pct=11.633
  crystal_ua=92.131
  delay_ns=0.31894 and 7 more
row driver_phase_margin
  met on the schematic: 66.4944 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=267.6
  gain_vv=0.015863
  vbc=-1.0823e-09
  vbs=-2.2201e-09
  qbc=1.0987e-07
  qbs=1.9391e-07
  nbc=3.164e-13
  nbs=-1.428e-13
  cbc=-3.6182e-13
  cbs=1.8809e-13
  vac=-8.2073e-10
  vas=-1.6659e-09
  iac=-6.69e-12
  ias=-3.0942e-11
  high=0.27125
  low=0.25662
  ipeak=0.00012846
  t_fall=1.085e-06
  t_rise=1.1156e-06
  t_next=1.1473e-06
  top_max=0.27124
  top_min=0.2681
  bottom_max=0.25787
  bottom_min=0.25662
  zout_re_ohm=18.856
  zout_im_ohm=4.3751
  swing_mv=14.629
  flat_pct=21.486
  crystal_ua=128.46
  delay_ns=0.61366 and 7 more
row driver_phase_margin
  met on the schematic: 81.8117 deg (at least 45) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_low --out build/crossings/drv_loop.tt_cold_low` (exit 0)

```
drv_loop tt_cold_low: rest_xdrv_mv=143.04
  gain_vv=0.017603
  vbc=-9.6688e-10
  vbs=-2.0165e-09
  qbc=1.2262e-07
  qbs=2.4007e-07
  nbc=2.7209e-13
  nbs=-1.1266e-13
  cbc=-3.2775e-13
  cbs=1.7004e-13
  vac=-7.4213e-10
  vas=-1.9114e-09
  iac=-4.3339e-12
  ias=-2.9556e-11
  high=0.14446
  low=0.12893
  ipeak=0.00012136
  t_fall=1.0854e-06
  t_rise=1.1163e-06
  t_next=1.1476e-06
  top_max=0.14442
  top_min=0.14255
  bottom_max=0.13043
  bottom_min=0.12894
  zout_re_ohm=4.5713
  zout_im_ohm=6.9337
  swing_mv=15.534
  flat_pct=12.047
  crystal_ua=121.36
  delay_ns=0.24896 and 7 more
row driver_phase_margin
  met on the schematic: 69.6286 deg (at least 45) at tt_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_high --out build/crossings/drv_loop.tt_cold_high` (exit 0)

```
drv_loop tt_cold_high: rest_xdrv_mv=211.84
  gain_vv=0.019831
  vbc=-1.2915e-09
  vbs=-2.2014e-09
  qbc=1.4701e-07
  qbs=2.4111e-07
  nbc=2.9056e-13
  nbs=-1.5114e-13
  cbc=-3.5889e-13
  cbs=2.2269e-13
  vac=-1.0444e-09
  vas=-2.1582e-09
  iac=-1.1521e-11
  ias=-4.2295e-11
  high=0.21421
  low=0.19666
  ipeak=0.00018302
  t_fall=1.0846e-06
  t_rise=1.1154e-06
  t_next=1.1469e-06
  top_max=0.21381
  top_min=0.2123
  bottom_max=0.19813
  bottom_min=0.19671
  zout_re_ohm=2.431
  zout_im_ohm=5.1794
  swing_mv=17.558
  flat_pct=8.5994
  crystal_ua=183.02
  delay_ns=0.16806 and 7 more
row driver_phase_margin
  met on the schematic: 68.8567 deg (at least 45) at tt_cold_high
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_cold_low --out build/crossings/drv_loop.ff_cold_low` (exit 0)

```
drv_loop ff_cold_low: rest_xdrv_mv=181.11
  gain_vv=0.017966
  vbc=-1.0814e-09
  vbs=-2.0036e-09
  qbc=1.1833e-07
  qbs=2.0826e-07
  nbc=2.6689e-13
  nbs=-1.2665e-13
  cbc=-3.2649e-13
  cbs=1.8747e-13
  vac=-8.509e-10
  vas=-1.9081e-09
  iac=-7.0647e-12
  ias=-3.3729e-11
  high=0.18398
  low=0.16848
  ipeak=0.00014174
  t_fall=1.085e-06
  t_rise=1.1157e-06
  t_next=1.1472e-06
  top_max=0.1839
  top_min=0.18223
  bottom_max=0.16986
  bottom_min=0.1685
  zout_re_ohm=4.084
  zout_im_ohm=5.9782
  swing_mv=15.503
  flat_pct=10.775
  crystal_ua=141.74
  delay_ns=0.21607 and 7 more
row driver_phase_margin
  met on the schematic: 69.9245 deg (at least 45) at ff_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_high --out build/crossings/drv_loop.ss_cold_high` (exit 0)

```
drv_loop ss_cold_high: rest_xdrv_mv=170.33
  gain_vv=0.020792
  vbc=-1.2458e-09
  vbs=-2.215e-09
  qbc=1.5974e-07
  qbs=2.7375e-07
  nbc=2.9482e-13
  nbs=-1.4663e-13
  cbc=-3.6056e-13
  cbs=2.158e-13
  vac=-9.931e-10
  vas=-2.1886e-09
  iac=-9.5172e-12
  ias=-4.0238e-11
  high=0.17093
  low=0.15291
  ipeak=0.00017127
  t_fall=1.0848e-06
  t_rise=1.1157e-06
  t_next=1.1471e-06
  top_max=0.17045
  top_min=0.1687
  bottom_max=0.15458
  bottom_min=0.15297
  zout_re_ohm=2.0259
  zout_im_ohm=5.8003
  swing_mv=18.02
  flat_pct=9.6729
  crystal_ua=171.27
  delay_ns=0.1573 and 7 more
row driver_phase_margin
  met on the schematic: 68.26 deg (at least 45) at ss_cold_high
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 0)

```
c0_loop ss_cold_typ_rc: worst_db=-11.874
  peak_db=-6.2798
row c0_loop
  met on the schematic: -11.8738 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-13.233
  peak_db=-8.2834
row c0_loop
  met on the schematic: -13.2331 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-17.198
  peak_db=-10.309
row c0_loop
  met on the schematic: -17.1985 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 0)

```
c0_loop ff_wcs_rc: worst_db=-7.5982
  peak_db=-1.6067
row c0_loop
  met on the schematic: -7.59816 dB (at most -6) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_low --out build/crossings/c0_loop.tt_cold_low` (exit 0)

```
c0_loop tt_cold_low: worst_db=-12.035
  peak_db=-4.531
row c0_loop
  met on the schematic: -12.0348 dB (at most -6) at tt_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_high --out build/crossings/c0_loop.tt_cold_high` (exit 0)

```
c0_loop tt_cold_high: worst_db=-9.2312
  peak_db=-3.1913
row c0_loop
  met on the schematic: -9.2312 dB (at most -6) at tt_cold_high
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_cold_low --out build/crossings/c0_loop.ff_cold_low` (exit 0)

```
c0_loop ff_cold_low: worst_db=-12.801
  peak_db=-4.8703
row c0_loop
  met on the schematic: -12.8013 dB (at most -6) at ff_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_high --out build/crossings/c0_loop.ss_cold_high` (exit 0)

```
c0_loop ss_cold_high: worst_db=-6.3644
  peak_db=-1.8531
row c0_loop
  met on the schematic: -6.36445 dB (at most -6) at ss_cold_high
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 0)

```
kloop ss_cold_typ_rc: k=9.4109
  k_phase_deg=-7.4448
  rtot_small_ohm=79.15
  limit_ua=109.46
  t90_ms=1.4181
row start_gain
  met on the schematic: 9.41092 (at least 5) at ss_cold_typ_rc
row start_time
  met on the schematic: 1.41813 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=2.7194
  k_phase_deg=-1.2103
  rtot_small_ohm=95.06
  limit_ua=71.459
  t90_ms=2.7748
row start_gain
  missed on the schematic: 2.71943 (at least 5) at ff_hot_low
row start_time
  missed on the schematic: 2.77483 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 1)

```
kloop ss_bcs_rc: k=3.723
  k_phase_deg=3.81
  rtot_small_ohm=77.172
  limit_ua=90.837
  t90_ms=2.5097
row start_gain
  missed on the schematic: 3.72298 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 2.5097 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=12.621
  k_phase_deg=-3.425
  rtot_small_ohm=71.696
  limit_ua=123.98
  t90_ms=1.4271
row start_gain
  met on the schematic: 12.6211 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.42708 ms (at most 2.7) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_low --out build/crossings/kloop.tt_cold_low` (exit 0)

```
kloop tt_cold_low: k=10.857
  k_phase_deg=-2.6784
  rtot_small_ohm=70.876
  limit_ua=118.4
  t90_ms=1.5098
row start_gain
  met on the schematic: 10.8569 (at least 5) at tt_cold_low
row start_time
  met on the schematic: 1.5098 ms (at most 2.7) at tt_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_high --out build/crossings/kloop.tt_cold_high` (exit 0)

```
kloop tt_cold_high: k=19.333
  k_phase_deg=1.4518
  rtot_small_ohm=52.738
  limit_ua=158.72
  t90_ms=1.7662
row start_gain
  met on the schematic: 19.333 (at least 5) at tt_cold_high
row start_time
  met on the schematic: 1.76615 ms (at most 2.7) at tt_cold_high
```

`signoff sim crossings/crossings.toml kloop --corner ff_cold_low --out build/crossings/kloop.ff_cold_low` (exit 0)

```
kloop ff_cold_low: k=12.331
  k_phase_deg=-0.8509
  rtot_small_ohm=61.422
  limit_ua=131.62
  t90_ms=1.6799
row start_gain
  met on the schematic: 12.3305 (at least 5) at ff_cold_low
row start_time
  met on the schematic: 1.67994 ms (at most 2.7) at ff_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_cold_high --out build/crossings/kloop.ss_cold_high` (exit 0)

```
kloop ss_cold_high: k=21.15
  k_phase_deg=1.0282
  rtot_small_ohm=56.267
  limit_ua=152.6
  t90_ms=1.6276
row start_gain
  met on the schematic: 21.1502 (at least 5) at ss_cold_high
row start_time
  met on the schematic: 1.62756 ms (at most 2.7) at ss_cold_high
```

## overtone

`signoff sim crossings/crossings.toml overtone --corner ss_cold_typ_rc --out build/crossings/overtone.ss_cold_typ_rc` (exit 0)

```
overtone ss_cold_typ_rc: base_per_ms=19.564
  overtone_per_ms=2.7431
  mode_ratio_db=85.192
row overtone_race
  met on the schematic: 85.1921 dB (at least 20) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_hot_low --out build/crossings/overtone.ff_hot_low` (exit 0)

```
overtone ff_hot_low: base_per_ms=4.802
  overtone_per_ms=-2.3018
  mode_ratio_db=146.58
row overtone_race
  met on the schematic: 146.58 dB (at least 20) at ff_hot_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_bcs_rc --out build/crossings/overtone.ss_bcs_rc` (exit 0)

```
overtone ss_bcs_rc: base_per_ms=5.8597
  overtone_per_ms=3.9606
  mode_ratio_db=32.112
row overtone_race
  met on the schematic: 32.1118 dB (at least 20) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_wcs_rc --out build/crossings/overtone.ff_wcs_rc` (exit 0)

```
overtone ff_wcs_rc: base_per_ms=24.045
  overtone_per_ms=0.18302
  mode_ratio_db=98.331
row overtone_race
  met on the schematic: 98.3307 dB (at least 20) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_low --out build/crossings/overtone.tt_cold_low` (exit 0)

```
overtone tt_cold_low: base_per_ms=19.931
  overtone_per_ms=6.4489
  mode_ratio_db=67.025
row overtone_race
  met on the schematic: 67.0253 dB (at least 20) at tt_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_high --out build/crossings/overtone.tt_cold_high` (exit 0)

```
overtone tt_cold_high: base_per_ms=27.301
  overtone_per_ms=14.686
  mode_ratio_db=45.784
row overtone_race
  met on the schematic: 45.784 dB (at least 20) at tt_cold_high
```

`signoff sim crossings/crossings.toml overtone --corner ff_cold_low --out build/crossings/overtone.ff_cold_low` (exit 0)

```
overtone ff_cold_low: base_per_ms=19.875
  overtone_per_ms=8.492
  mode_ratio_db=56.748
row overtone_race
  met on the schematic: 56.7476 dB (at least 20) at ff_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_cold_high --out build/crossings/overtone.ss_cold_high` (exit 0)

```
overtone ss_cold_high: base_per_ms=31.619
  overtone_per_ms=16.792
  mode_ratio_db=46.463
row overtone_race
  met on the schematic: 46.4634 dB (at least 20) at ss_cold_high
```
