# Crossings

Written by `make crossings` (tools/crossings.sh) on 2026-12-28. Each block's shortest bench, and the whole-core overtone bench, ran once at each
of the first eight crossings of crossings/crossings.toml, and the pulling, steady and kloop benches at the last two, steady with ten fixed mismatch seeds,
by the command shown, with the TIA and the comparator as their reduced extractions and the other blocks as schematics. Missed rows and failed runs
are kept.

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
| ff_hot_high_bcs | ff | 1.32 V | 85 C | bcs, HBTs bcs |
| ff_hot_low_bcs | ff | 1.08 V | 85 C | bcs, HBTs bcs |

## tia_loop

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_typ_rc --out build/crossings/tia_loop.ss_cold_typ_rc` (exit 0)

```
tia_loop ss_cold_typ_rc: vin_dc=0.48492
  vout_dc=0.48251
  supply_ua=464.28
  rin_ohm=66.641
  xin_ohm=21.449
  zt_ohm=908.57
  z_t_deg=-7.4627
  phase_margin_deg=57.532
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 57.5318 deg (at least 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low --out build/crossings/tia_loop.ff_hot_low` (exit 0)

```
tia_loop ff_hot_low: vin_dc=0.32447
  vout_dc=0.31056
  supply_ua=633.63
  rin_ohm=62.642
  xin_ohm=21.697
  zt_ohm=937.27
  z_t_deg=-7.526
  phase_margin_deg=56.419
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.4191 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45267
  vout_dc=0.4441
  supply_ua=574.47
  rin_ohm=63.315
  xin_ohm=20.581
  zt_ohm=828.61
  z_t_deg=-6.8189
  phase_margin_deg=56.234
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.2345 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.3775
  vout_dc=0.36013
  supply_ua=635.98
  rin_ohm=48.593
  xin_ohm=16.516
  zt_ohm=1037.5
  z_t_deg=-6.6926
  phase_margin_deg=56.836
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.8357 deg (at least 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_low --out build/crossings/tia_loop.tt_cold_low` (exit 0)

```
tia_loop tt_cold_low: vin_dc=0.44243
  vout_dc=0.43635
  supply_ua=521.83
  rin_ohm=58.521
  xin_ohm=18.901
  zt_ohm=918.31
  z_t_deg=-6.9055
  phase_margin_deg=57.425
  unity_mhz=165.96
row tia_phase_margin
  met on the schematic: 57.4249 deg (at least 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_high --out build/crossings/tia_loop.tt_cold_high` (exit 0)

```
tia_loop tt_cold_high: vin_dc=0.4614
  vout_dc=0.44547
  supply_ua=622.47
  rin_ohm=42.755
  xin_ohm=13.742
  zt_ohm=937.7
  z_t_deg=-5.5207
  phase_margin_deg=56.551
  unity_mhz=199.53
row tia_phase_margin
  met on the schematic: 56.5508 deg (at least 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_low --out build/crossings/tia_loop.ff_cold_low` (exit 0)

```
tia_loop ff_cold_low: vin_dc=0.40269
  vout_dc=0.39256
  supply_ua=569.77
  rin_ohm=49.702
  xin_ohm=16.431
  zt_ohm=928.32
  z_t_deg=-6.2779
  phase_margin_deg=57.221
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 57.2206 deg (at least 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_high --out build/crossings/tia_loop.ss_cold_high` (exit 0)

```
tia_loop ss_cold_high: vin_dc=0.5055
  vout_dc=0.49366
  supply_ua=574.37
  rin_ohm=46.45
  xin_ohm=15.019
  zt_ohm=933.34
  z_t_deg=-5.7363
  phase_margin_deg=56.017
  unity_mhz=190.55
row tia_phase_margin
  met on the schematic: 56.0167 deg (at least 55) at ss_cold_high
```

## comp_tran

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_typ_rc --out build/crossings/comp_tran.ss_cold_typ_rc` (exit 0)

```
comp_tran ss_cold_typ_rc: idd_ua=99.075
  rest_qd_v=0.56566
  rest_qdb_v=0.56566
  rest_q_v=2.8399e-05
  gain_vv=48.832
  lead_deg=35.278
  pre_vv=8.5543
  pre_deg=35.077
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1171e-06..1.1176e-06
  tqf=1.0865e-06..1.0865e-06
  qdhi=1.0642..1.0729
  qdlo=0.095015..0.12838
  qr1=1.1736e-06..1.1784e-06
  qr2=1.1817e-06..1.1859e-06
  qf1=1.1428e-06..1.1469e-06
  qf2=1.1533e-06..1.1577e-06
  br1=1.1419e-06..1.1468e-06
  br2=1.1495e-06..1.1522e-06
  bf1=1.1727e-06..1.1776e-06
  bf2=1.1809e-06..1.1834e-06
  cr1=1.1514e-06..1.1534e-06
  cr5=1.4005e-06..1.4024e-06
  clkhi=0.51696..0.52229
  supply=1.08
  icomp=-0.00010179..-0.00010005
  delay_ns=-3.169
  skew_ns=-0.072
  edge_ns=6.371 and 14 more
row comp_duty
  met on the schematic: 48.3605 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=132.77
  rest_qd_v=0.7735
  rest_qdb_v=0.77354
  rest_q_v=0.0018883
  gain_vv=27.372
  lead_deg=30.97
  pre_vv=6.1149
  pre_deg=31.79
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1163e-06..1.1164e-06
  tqf=1.0853e-06..1.0854e-06
  qdhi=1.0477..1.074
  qdlo=0.38985..0.4851
  qr1=1.1722e-06..1.1773e-06
  qr2=1.1814e-06..1.1852e-06
  qf1=1.1404e-06..1.1444e-06
  qf2=1.1505e-06..1.1572e-06
  br1=1.141e-06..1.146e-06
  br2=1.1489e-06..1.1514e-06
  bf1=1.1706e-06..1.1753e-06
  bf2=1.1795e-06..1.1831e-06
  cr1=1.1492e-06..1.1518e-06
  cr5=1.3983e-06..1.4009e-06
  clkhi=0.51599..0.5412
  supply=1.08
  icomp=-0.00013343..-0.00013311
  delay_ns=-4.28
  skew_ns=-0.106
  edge_ns=6.084 and 14 more
row comp_duty
  met on the schematic: 50.111 % (at least 45
  at most 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_bcs_rc --out build/crossings/comp_tran.ss_bcs_rc` (exit 0)

```
comp_tran ss_bcs_rc: idd_ua=124.63
  rest_qd_v=0.69994
  rest_qdb_v=0.69994
  rest_q_v=3.6487e-06
  gain_vv=29.791
  lead_deg=30.544
  pre_vv=5.8393
  pre_deg=30.65
  t0=1.1208e-06..1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1162e-06..1.1165e-06
  tqf=1.0855e-06..1.0855e-06
  qdhi=1.1349..1.1886
  qdlo=0.26703..0.3721
  qr1=1.1718e-06..1.176e-06
  qr2=1.1819e-06..1.1881e-06
  qf1=1.1394e-06..1.1448e-06
  qf2=1.1513e-06..1.1563e-06
  br1=1.1397e-06..1.1448e-06
  br2=1.1493e-06..1.1542e-06
  bf1=1.169e-06..1.1756e-06
  bf2=1.18e-06..1.1828e-06
  cr1=1.15e-06..1.1518e-06
  cr5=1.3991e-06..1.4008e-06
  clkhi=0.57944..0.58982
  supply=1.2
  icomp=-0.00012468..-0.00012332
  delay_ns=-4.1775
  skew_ns=-0.109
  edge_ns=6.474 and 14 more
row comp_duty
  met on the schematic: 49.1519 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=137.96
  rest_qd_v=0.83974
  rest_qdb_v=0.83979
  rest_q_v=0.00023195
  gain_vv=59.616
  lead_deg=36.095
  pre_vv=9.9615
  pre_deg=36.651
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.116e-06..1.1161e-06
  tqf=1.0853e-06..1.0853e-06
  qdhi=1.1886..1.1967
  qdlo=0.34202..0.41982
  qr1=1.1748e-06..1.1779e-06
  qr2=1.1803e-06..1.1826e-06
  qf1=1.1417e-06..1.1451e-06
  qf2=1.1495e-06..1.1544e-06
  br1=1.1443e-06..1.1468e-06
  br2=1.1484e-06..1.1498e-06
  bf1=1.1722e-06..1.1761e-06
  bf2=1.1787e-06..1.181e-06
  cr1=1.1482e-06..1.15e-06
  cr5=1.3972e-06..1.3991e-06
  clkhi=0.58285..0.60803
  supply=1.2
  icomp=-0.00013843..-0.00013819
  delay_ns=-4.511
  skew_ns=-0.298
  edge_ns=4.461 and 14 more
row comp_duty
  met on the schematic: 50.6695 % (at least 45
  at most 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner tt_cold_low --out build/crossings/comp_tran.tt_cold_low` (exit 0)

```
comp_tran tt_cold_low: idd_ua=118.38
  rest_qd_v=0.60906
  rest_qdb_v=0.60906
  rest_q_v=2.3579e-06
  gain_vv=56.195
  lead_deg=35.068
  pre_vv=8.3538
  pre_deg=34.827
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1163e-06..1.1168e-06
  tqf=1.0856e-06..1.0858e-06
  qdhi=1.0652..1.0751
  qdlo=0.12057..0.15584
  qr1=1.1741e-06..1.1781e-06
  qr2=1.181e-06..1.184e-06
  qf1=1.1423e-06..1.146e-06
  qf2=1.1509e-06..1.1555e-06
  br1=1.143e-06..1.1467e-06
  br2=1.1488e-06..1.1508e-06
  bf1=1.1725e-06..1.1769e-06
  bf2=1.1798e-06..1.1822e-06
  cr1=1.1497e-06..1.1513e-06
  cr5=1.3987e-06..1.4004e-06
  clkhi=0.51773..0.53662
  supply=1.08
  icomp=-0.00011696..-0.0001149
  delay_ns=-3.9105
  skew_ns=-0.139
  edge_ns=4.833 and 14 more
row comp_duty
  met on the schematic: 49.6873 % (at least 45
  at most 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml comp_tran --corner tt_cold_high --out build/crossings/comp_tran.tt_cold_high` (exit 0)

```
comp_tran tt_cold_high: idd_ua=138.17
  rest_qd_v=0.84005
  rest_qdb_v=0.84006
  rest_q_v=3.4338e-06
  gain_vv=65.748
  lead_deg=36.728
  pre_vv=9.4495
  pre_deg=37.037
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1158e-06..1.116e-06
  tqf=1.0851e-06..1.0851e-06
  qdhi=1.3047..1.316
  qdlo=0.28518..0.34162
  qr1=1.1741e-06..1.1776e-06
  qr2=1.1802e-06..1.1828e-06
  qf1=1.1416e-06..1.145e-06
  qf2=1.1498e-06..1.1551e-06
  br1=1.1436e-06..1.1465e-06
  br2=1.1483e-06..1.1499e-06
  bf1=1.172e-06..1.176e-06
  bf2=1.1787e-06..1.1814e-06
  cr1=1.1483e-06..1.1503e-06
  cr5=1.3974e-06..1.3993e-06
  clkhi=0.6249..0.66011
  supply=1.32
  icomp=-0.00013854..-0.00013845
  delay_ns=-4.6285
  skew_ns=-0.249
  edge_ns=4.747 and 14 more
row comp_duty
  met on the schematic: 50.0087 % (at least 45
  at most 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_cold_low --out build/crossings/comp_tran.ff_cold_low` (exit 0)

```
comp_tran ff_cold_low: idd_ua=127.75
  rest_qd_v=0.67106
  rest_qdb_v=0.67107
  rest_q_v=1.2638e-05
  gain_vv=55.505
  lead_deg=35.521
  pre_vv=8.6805
  pre_deg=35.896
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.116e-06..1.1163e-06
  tqf=1.0853e-06..1.0854e-06
  qdhi=1.0656..1.0762
  qdlo=0.19005..0.24549
  qr1=1.1743e-06..1.1779e-06
  qr2=1.1805e-06..1.1831e-06
  qf1=1.1417e-06..1.1453e-06
  qf2=1.1498e-06..1.155e-06
  br1=1.1437e-06..1.1467e-06
  br2=1.1486e-06..1.1501e-06
  bf1=1.1721e-06..1.1763e-06
  bf2=1.179e-06..1.1815e-06
  cr1=1.1486e-06..1.1506e-06
  cr5=1.3977e-06..1.3997e-06
  clkhi=0.51398..0.54333
  supply=1.08
  icomp=-0.00012778..-0.00012672
  delay_ns=-4.3555
  skew_ns=-0.277
  edge_ns=4.524 and 14 more
row comp_duty
  met on the schematic: 50.308 % (at least 45
  at most 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_high --out build/crossings/comp_tran.ss_cold_high` (exit 0)

```
comp_tran ss_cold_high: idd_ua=131.24
  rest_qd_v=0.77129
  rest_qdb_v=0.77129
  rest_q_v=7.8988e-07
  gain_vv=71.068
  lead_deg=37.059
  pre_vv=9.7579
  pre_deg=36.777
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1157e-06..1.1163e-06
  tqf=1.0851e-06..1.0854e-06
  qdhi=1.3041..1.3151
  qdlo=0.19519..0.23478
  qr1=1.1741e-06..1.1778e-06
  qr2=1.1804e-06..1.1829e-06
  qf1=1.1416e-06..1.1455e-06
  qf2=1.1499e-06..1.1545e-06
  br1=1.1434e-06..1.1466e-06
  br2=1.1485e-06..1.1501e-06
  bf1=1.172e-06..1.1765e-06
  bf2=1.1791e-06..1.1813e-06
  cr1=1.1487e-06..1.1502e-06
  cr5=1.3978e-06..1.3992e-06
  clkhi=0.63032..0.65979
  supply=1.32
  icomp=-0.00013073..-0.00012876
  delay_ns=-4.386
  skew_ns=-0.222
  edge_ns=4.377 and 14 more
row comp_duty
  met on the schematic: 49.984 % (at least 45
  at most 55) at ss_cold_high
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=118.59
  gain_vv=0.016055
  vbc=-6.6012e-10
  vbs=-1.8093e-09
  qbc=1.0641e-07
  qbs=2.858e-07
  nbc=2.5216e-13
  nbs=-7.5933e-14
  cbc=-2.9275e-13
  cbs=1.2201e-13
  vac=-4.4727e-10
  vas=-1.6687e-09
  iac=-7.5128e-13
  ias=-2.2495e-11
  high=0.11568
  low=0.10195
  ipeak=9.0388e-05
  t_fall=1.0861e-06
  t_rise=1.1173e-06
  t_next=1.1484e-06
  top_max=0.11567
  top_min=0.11358
  bottom_max=0.10353
  bottom_min=0.102
  zout_re_ohm=6.5593
  zout_im_ohm=9.243
  swing_mv=13.732
  flat_pct=15.278
  crystal_ua=90.388
  delay_ns=0.065207 and 7 more
row driver_phase_margin
  met on the schematic: 67.2706 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=240.97
  gain_vv=0.012079
  vbc=-8.2805e-10
  vbs=-1.8972e-09
  qbc=9.5351e-08
  qbs=1.884e-07
  nbc=2.533e-13
  nbs=-1.0313e-13
  cbc=-3.0676e-13
  cbs=1.4724e-13
  vac=-6.5474e-10
  vas=-1.3821e-09
  iac=-3.6882e-12
  ias=-2.0575e-11
  high=0.24482
  low=0.23271
  ipeak=8.4004e-05
  t_fall=1.0852e-06
  t_rise=1.1162e-06
  t_next=1.1475e-06
  top_max=0.24482
  top_min=0.2424
  bottom_max=0.23377
  bottom_min=0.23271
  zout_re_ohm=25.719
  zout_im_ohm=3.8135
  swing_mv=12.11
  flat_pct=19.982
  crystal_ua=84.004
  delay_ns=0.56466 and 7 more
row driver_phase_margin
  met on the schematic: 83.902 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=162.63
  gain_vv=0.015674
  vbc=-9.7931e-10
  vbs=-1.8676e-09
  qbc=1.3454e-07
  qbs=2.5139e-07
  nbc=2.2885e-13
  nbs=-1.0414e-13
  cbc=-3.0176e-13
  cbs=1.7317e-13
  vac=-7.8139e-10
  vas=-1.7626e-09
  iac=-4.8462e-12
  ias=-2.5446e-11
  high=0.1649
  low=0.15055
  ipeak=0.00010449
  t_fall=1.0851e-06
  t_rise=1.1162e-06
  t_next=1.1474e-06
  top_max=0.1649
  top_min=0.16307
  bottom_max=0.15155
  bottom_min=0.15056
  zout_re_ohm=5.4128
  zout_im_ohm=6.7468
  swing_mv=14.349
  flat_pct=12.782
  crystal_ua=104.5
  delay_ns=0.083952 and 7 more
row driver_phase_margin
  met on the schematic: 67.2933 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=295.94
  gain_vv=0.012675
  vbc=-8.8885e-10
  vbs=-2.0428e-09
  qbc=1.2248e-07
  qbs=2.333e-07
  nbc=2.9568e-13
  nbs=-1.2423e-13
  cbc=-3.3089e-13
  cbs=1.5705e-13
  vac=-6.5713e-10
  vas=-1.3292e-09
  iac=-5.3413e-12
  ias=-2.4752e-11
  high=0.29686
  low=0.28452
  ipeak=0.00010241
  t_fall=1.0849e-06
  t_rise=1.1158e-06
  t_next=1.1472e-06
  top_max=0.29686
  top_min=0.29348
  bottom_max=0.28577
  bottom_min=0.28453
  zout_re_ohm=29.477
  zout_im_ohm=3.0008
  swing_mv=12.337
  flat_pct=27.389
  crystal_ua=102.41
  delay_ns=0.724 and 7 more
row driver_phase_margin
  met on the schematic: 88.5669 deg (at least 45) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_low --out build/crossings/drv_loop.tt_cold_low` (exit 0)

```
drv_loop tt_cold_low: rest_xdrv_mv=158.78
  gain_vv=0.015018
  vbc=-7.9079e-10
  vbs=-1.7412e-09
  qbc=1.2522e-07
  qbs=2.7135e-07
  nbc=2.4174e-13
  nbs=-9.3222e-14
  cbc=-2.8103e-13
  cbs=1.4223e-13
  vac=-5.6854e-10
  vas=-1.6022e-09
  iac=-3.0293e-12
  ias=-2.4503e-11
  high=0.15703
  low=0.1436
  ipeak=0.0001
  t_fall=1.0854e-06
  t_rise=1.1165e-06
  t_next=1.1476e-06
  top_max=0.15702
  top_min=0.15504
  bottom_max=0.14515
  bottom_min=0.1436
  zout_re_ohm=6.6885
  zout_im_ohm=8.2436
  swing_mv=13.428
  flat_pct=14.805
  crystal_ua=100
  delay_ns=0.059763 and 7 more
row driver_phase_margin
  met on the schematic: 68.4867 deg (at least 45) at tt_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_high --out build/crossings/drv_loop.tt_cold_high` (exit 0)

```
drv_loop tt_cold_high: rest_xdrv_mv=228.3
  gain_vv=0.016752
  vbc=-1.0381e-09
  vbs=-1.8668e-09
  qbc=1.536e-07
  qbs=2.8102e-07
  nbc=2.5105e-13
  nbs=-1.2147e-13
  cbc=-3.0226e-13
  cbs=1.8168e-13
  vac=-7.8231e-10
  vas=-1.7848e-09
  iac=-8.2975e-12
  ias=-3.4691e-11
  high=0.22697
  low=0.21178
  ipeak=0.00014835
  t_fall=1.0847e-06
  t_rise=1.1157e-06
  t_next=1.147e-06
  top_max=0.22665
  top_min=0.2249
  bottom_max=0.2136
  bottom_min=0.21201
  zout_re_ohm=3.9021
  zout_im_ohm=6.4408
  swing_mv=15.184
  flat_pct=11.581
  crystal_ua=148.34
  delay_ns=-0.072409 and 7 more
row driver_phase_margin
  met on the schematic: 68.2699 deg (at least 45) at tt_cold_high
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_cold_low --out build/crossings/drv_loop.ff_cold_low` (exit 0)

```
drv_loop ff_cold_low: rest_xdrv_mv=197.77
  gain_vv=0.014901
  vbc=-8.6368e-10
  vbs=-1.6958e-09
  qbc=1.2605e-07
  qbs=2.4579e-07
  nbc=2.329e-13
  nbs=-1.0247e-13
  cbc=-2.7413e-13
  cbs=1.5258e-13
  vac=-6.3249e-10
  vas=-1.5596e-09
  iac=-4.9264e-12
  ias=-2.7293e-11
  high=0.19739
  low=0.18415
  ipeak=0.0001136
  t_fall=1.085e-06
  t_rise=1.116e-06
  t_next=1.1473e-06
  top_max=0.19733
  top_min=0.19548
  bottom_max=0.18572
  bottom_min=0.18418
  zout_re_ohm=6.3136
  zout_im_ohm=7.331
  swing_mv=13.243
  flat_pct=13.968
  crystal_ua=113.6
  delay_ns=0.027764 and 7 more
row driver_phase_margin
  met on the schematic: 69.0774 deg (at least 45) at ff_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_high --out build/crossings/drv_loop.ss_cold_high` (exit 0)

```
drv_loop ss_cold_high: rest_xdrv_mv=185.95
  gain_vv=0.018047
  vbc=-1.0312e-09
  vbs=-1.9178e-09
  qbc=1.6446e-07
  qbs=3.1124e-07
  nbc=2.5961e-13
  nbs=-1.2126e-13
  cbc=-3.1029e-13
  cbs=1.8127e-13
  vac=-7.6967e-10
  vas=-1.8574e-09
  iac=-7.0644e-12
  ias=-3.3887e-11
  high=0.1826
  low=0.16676
  ipeak=0.00014293
  t_fall=1.0849e-06
  t_rise=1.1159e-06
  t_next=1.1471e-06
  top_max=0.18229
  top_min=0.18031
  bottom_max=0.16869
  bottom_min=0.16699
  zout_re_ohm=3.2482
  zout_im_ohm=7.0417
  swing_mv=15.838
  flat_pct=12.456
  crystal_ua=142.93
  delay_ns=-0.072018 and 7 more
row driver_phase_margin
  met on the schematic: 67.3459 deg (at least 45) at ss_cold_high
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 0)

```
c0_loop ss_cold_typ_rc: worst_db=-14.678
  peak_db=-3.9925
row c0_loop
  met on the schematic: -14.6775 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-9.0715
  peak_db=-4.0632
row c0_loop
  met on the schematic: -9.07146 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-14.836
  peak_db=-7.5505
row c0_loop
  met on the schematic: -14.836 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 1)

```
c0_loop ff_wcs_rc: worst_db=-3.2244
  peak_db=3.0453
row c0_loop
  missed on the schematic: -3.22442 dB (at most -6) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_low --out build/crossings/c0_loop.tt_cold_low` (exit 0)

```
c0_loop tt_cold_low: worst_db=-10.294
  peak_db=-1.0155
row c0_loop
  met on the schematic: -10.2937 dB (at most -6) at tt_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_high --out build/crossings/c0_loop.tt_cold_high` (exit 0)

```
c0_loop tt_cold_high: worst_db=-8.4618
  peak_db=0.69956
row c0_loop
  met on the schematic: -8.46178 dB (at most -6) at tt_cold_high
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_cold_low --out build/crossings/c0_loop.ff_cold_low` (exit 0)

```
c0_loop ff_cold_low: worst_db=-9.2334
  peak_db=-0.35474
row c0_loop
  met on the schematic: -9.23338 dB (at most -6) at ff_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_high --out build/crossings/c0_loop.ss_cold_high` (exit 0)

```
c0_loop ss_cold_high: worst_db=-7.8768
  peak_db=1.4236
row c0_loop
  met on the schematic: -7.87678 dB (at most -6) at ss_cold_high
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 0)

```
kloop ss_cold_typ_rc: k=9.5244
  k_phase_deg=-10.951
  rtot_small_ohm=80.951
  limit_ua=96.862
  t90_ms=1.3743
row start_gain
  met on the schematic: 9.52445 (at least 5) at ss_cold_typ_rc
row start_time
  met on the schematic: 1.37433 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=4.3098
  k_phase_deg=-3.2528
  rtot_small_ohm=93.7
  limit_ua=85.52
  t90_ms=1.8235
row start_gain
  missed on the schematic: 4.30975 (at least 5) at ff_hot_low
row start_time
  met on the schematic: 1.82354 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 0)

```
kloop ss_bcs_rc: k=5.4293
  k_phase_deg=0.49628
  rtot_small_ohm=76.32
  limit_ua=102.98
  t90_ms=1.9247
row start_gain
  met on the schematic: 5.42933 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 1.92471 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=13.819
  k_phase_deg=-4.4486
  rtot_small_ohm=82.141
  limit_ua=102.32
  t90_ms=1.209
row start_gain
  met on the schematic: 13.8188 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.20898 ms (at most 2.7) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_low --out build/crossings/kloop.tt_cold_low` (exit 0)

```
kloop tt_cold_low: k=11.771
  k_phase_deg=-6.1414
  rtot_small_ohm=73.796
  limit_ua=102.3
  t90_ms=1.4071
row start_gain
  met on the schematic: 11.7715 (at least 5) at tt_cold_low
row start_time
  met on the schematic: 1.4071 ms (at most 2.7) at tt_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_high --out build/crossings/kloop.tt_cold_high` (exit 0)

```
kloop tt_cold_high: k=20.96
  k_phase_deg=-1.0168
  rtot_small_ohm=55.318
  limit_ua=135.27
  t90_ms=1.6543
row start_gain
  met on the schematic: 20.96 (at least 5) at tt_cold_high
row start_time
  met on the schematic: 1.65434 ms (at most 2.7) at tt_cold_high
```

`signoff sim crossings/crossings.toml kloop --corner ff_cold_low --out build/crossings/kloop.ff_cold_low` (exit 0)

```
kloop ff_cold_low: k=13.583
  k_phase_deg=-3.6071
  rtot_small_ohm=64.746
  limit_ua=111.52
  t90_ms=1.5442
row start_gain
  met on the schematic: 13.5834 (at least 5) at ff_cold_low
row start_time
  met on the schematic: 1.54422 ms (at most 2.7) at ff_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_cold_high --out build/crossings/kloop.ss_cold_high` (exit 0)

```
kloop ss_cold_high: k=22.497
  k_phase_deg=-1.2317
  rtot_small_ohm=58.472
  limit_ua=132.62
  t90_ms=1.5464
row start_gain
  met on the schematic: 22.4971 (at least 5) at ss_cold_high
row start_time
  met on the schematic: 1.54638 ms (at most 2.7) at ss_cold_high
```

## overtone

`signoff sim crossings/crossings.toml overtone --corner ss_cold_typ_rc --out build/crossings/overtone.ss_cold_typ_rc` (exit 0)

```
overtone ss_cold_typ_rc: base_per_ms=20.584
  overtone_per_ms=2.0889
  mode_ratio_db=89.03
row overtone_race
  met on the schematic: 89.0297 dB (at least 20) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_hot_low --out build/crossings/overtone.ff_hot_low` (exit 0)

```
overtone ff_hot_low: base_per_ms=9.1861
  overtone_per_ms=-0.59783
  mode_ratio_db=105.53
row overtone_race
  met on the schematic: 105.533 dB (at least 20) at ff_hot_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_bcs_rc --out build/crossings/overtone.ss_bcs_rc` (exit 0)

```
overtone ss_bcs_rc: base_per_ms=9.8244
  overtone_per_ms=7.1905
  mode_ratio_db=26.565
row overtone_race
  met on the schematic: 26.5646 dB (at least 20) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_wcs_rc --out build/crossings/overtone.ff_wcs_rc` (exit 0)

```
overtone ff_wcs_rc: base_per_ms=29.371
  overtone_per_ms=-1.9018
  mode_ratio_db=105.5
row overtone_race
  met on the schematic: 105.5 dB (at least 20) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_low --out build/crossings/overtone.tt_cold_low` (exit 0)

```
overtone tt_cold_low: base_per_ms=22.522
  overtone_per_ms=6.1055
  mode_ratio_db=72.224
row overtone_race
  met on the schematic: 72.2239 dB (at least 20) at tt_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_high --out build/crossings/overtone.tt_cold_high` (exit 0)

```
overtone tt_cold_high: base_per_ms=30.595
  overtone_per_ms=14.086
  mode_ratio_db=53.467
row overtone_race
  met on the schematic: 53.4669 dB (at least 20) at tt_cold_high
```

`signoff sim crossings/crossings.toml overtone --corner ff_cold_low --out build/crossings/overtone.ff_cold_low` (exit 0)

```
overtone ff_cold_low: base_per_ms=22.689
  overtone_per_ms=8.402
  mode_ratio_db=62.393
row overtone_race
  met on the schematic: 62.3931 dB (at least 20) at ff_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_cold_high --out build/crossings/overtone.ss_cold_high` (exit 0)

```
overtone ss_cold_high: base_per_ms=34.67
  overtone_per_ms=15.714
  mode_ratio_db=54.176
row overtone_race
  met on the schematic: 54.1759 dB (at least 20) at ss_cold_high
```

## pulling

`signoff sim crossings/crossings.toml pulling --corner ff_hot_high_bcs --out build/crossings/pulling.ff_hot_high_bcs` (exit 0)

```
pulling ff_hot_high_bcs: phi_deg=9.4919
  rtot_ohm=89.562
  signed_ppm=4.3671
  pulling_ppm=4.3671
  amplitude_mv=78.899
  current_ua=92.653
  source_deg=-0.037376
  comparator_deg=30.673
  driver_deg=1.9931
  crystal_deg=-15.206
  tia_deg=-7.9311
  budget_sum_deg=9.4919
row pulling
  met on the schematic: 4.36708 ppm (at most 5) at ff_hot_high_bcs
```

`signoff sim crossings/crossings.toml pulling --corner ff_hot_low_bcs --out build/crossings/pulling.ff_hot_low_bcs` (exit 0)

```
pulling ff_hot_low_bcs: phi_deg=5.4227
  rtot_ohm=93.254
  signed_ppm=2.5816
  pulling_ppm=2.5816
  amplitude_mv=70.824
  current_ua=84.522
  source_deg=-0.037614
  comparator_deg=30.191
  driver_deg=-0.09337
  crystal_deg=-16.163
  tia_deg=-8.4745
  budget_sum_deg=5.4227
row pulling
  met on the schematic: 2.58164 ppm (at most 5) at ff_hot_low_bcs
```

## steady

`signoff sim crossings/crossings.toml steady --corner ff_hot_high_bcs --out build/crossings/steady.ff_hot_high_bcs` (exit 0)

```
steady ff_hot_high_bcs: slope_middle_ua_per_us=-0.10937
  slope_low_ua_per_us=0.059113
  current_ua=84.523
  level_uw=0.021932
  duty_pct=47.841
  power_uw=787.33
  closed_ppm=5.3142
  headroom_v=0.60914
  asymmetry_pct=0.13407
  bottom_v=0.23893
  flat_pct=29.631
  drive_mv=8.3914
  xsns_mv=9.1162
steady ff_hot_high_bcs mismatch: slope_middle_ua_per_us=-0.16271..-0.070065(sigma 0.0288)
  slope_low_ua_per_us=0.032909..0.074841(sigma 0.0129)
  current_ua=71.745..95.868(sigma 7.61)
  level_uw=0.015802..0.028215(sigma 0.00396)
  duty_pct=46.918..49.304(sigma 0.809)
  power_uw=762.28..807.76(sigma 16.2)
  closed_ppm=4.1973..5.9194(sigma 0.635)
  headroom_v=0.58385..0.62726(sigma 0.0134)
  asymmetry_pct=0.034537..0.23811(sigma 0.0657)
  bottom_v=0.22565..0.25332(sigma 0.00864)
  flat_pct=19.9..37.091(sigma 5.91)
  drive_mv=7.2652..9.5123(sigma 0.664)
  xsns_mv=7.8853..10.257(sigma 0.703)
row drive_level
  met on the schematic: 0.0219323 uW (at least 0.01
  at most 5) at ff_hot_high_bcs
row duty
  met on the schematic: 47.8409 % (at least 45
  at most 55) at ff_hot_high_bcs
row duty_mismatch
  met on the schematic: 46.9178 % (at least 45
  at most 55) at ff_hot_high_bcs sample 5; 10 values from 46.918 to 49.304
```

`signoff sim crossings/crossings.toml steady --corner ff_hot_low_bcs --out build/crossings/steady.ff_hot_low_bcs` (exit 0)

```
steady ff_hot_low_bcs: slope_middle_ua_per_us=-0.12134
  slope_low_ua_per_us=0.039593
  current_ua=77.187
  level_uw=0.018291
  duty_pct=47.675
  power_uw=566.43
  closed_ppm=3.3394
  headroom_v=0.39976
  asymmetry_pct=0.42851
  bottom_v=0.23957
  flat_pct=11.862
  drive_mv=9.2412
  xsns_mv=10.295
steady ff_hot_low_bcs mismatch: slope_middle_ua_per_us=-0.1647..-0.10042(sigma 0.019)
  slope_low_ua_per_us=0.017734..0.052137(sigma 0.00947)
  current_ua=66.775..82.885(sigma 4.77)
  level_uw=0.013689..0.021091(sigma 0.0022)
  duty_pct=46.725..49.548(sigma 0.978)
  power_uw=548.7..581.79(sigma 11.2)
  closed_ppm=2.5885..3.8956(sigma 0.466)
  headroom_v=0.37433..0.41638(sigma 0.0127)
  asymmetry_pct=0.3098..0.4532(sigma 0.055)
  bottom_v=0.23145..0.25187(sigma 0.0061)
  flat_pct=9.5543..14.792(sigma 1.86)
  drive_mv=8.0484..9.5869(sigma 0.425)
  xsns_mv=9.0032..10.566(sigma 0.453)
row drive_level
  met on the schematic: 0.0182905 uW (at least 0.01
  at most 5) at ff_hot_low_bcs
row duty
  met on the schematic: 47.6754 % (at least 45
  at most 55) at ff_hot_low_bcs
row duty_mismatch
  met on the schematic: 46.7247 % (at least 45
  at most 55) at ff_hot_low_bcs sample 5; 10 values from 46.725 to 49.548
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ff_hot_high_bcs --out build/crossings/kloop.ff_hot_high_bcs` (exit 1)

```
kloop ff_hot_high_bcs: k=3.1496
  k_phase_deg=4.8576
  rtot_small_ohm=84.981
  limit_ua=90.1
  t90_ms=2.6768
row start_gain
  missed on the schematic: 3.14955 (at least 5) at ff_hot_high_bcs
row start_time
  met on the schematic: 2.67675 ms (at most 2.7) at ff_hot_high_bcs
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low_bcs --out build/crossings/kloop.ff_hot_low_bcs` (exit 1)

```
kloop ff_hot_low_bcs: k=2.5402
  k_phase_deg=1.3217
  rtot_small_ohm=84.859
  limit_ua=83.803
  t90_ms=3.4265
row start_gain
  missed on the schematic: 2.54022 (at least 5) at ff_hot_low_bcs
row start_time
  missed on the schematic: 3.42653 ms (at most 2.7) at ff_hot_low_bcs
```
