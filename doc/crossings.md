# Crossings

Written by `make crossings` (tools/crossings.sh) on 2026-12-29. Each block's shortest bench, and the whole-core overtone bench, ran once at each
of the first nine crossings of crossings/crossings.toml, the pulling, steady and kloop benches at the last two, steady with ten fixed mismatch seeds,
and the powerup bench, a start from rest, at the two crossings with fast devices and wcs passives, by the command shown, with the TIA and the
comparator as their reduced extractions and the other blocks as schematics. Missed rows and failed runs are kept.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typ_rc | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs_rc | ss | 1.2 V | 27 C | bcs |
| ff_wcs_rc | ff | 1.2 V | 27 C | wcs |
| ff_wcs_high | ff | 1.32 V | 27 C | wcs, HBTs wcs |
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
  rin_ohm=66.642
  xin_ohm=21.448
  zt_ohm=908.56
  z_t_deg=-7.4635
  phase_margin_deg=57.532
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 57.5317 deg (at least 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low --out build/crossings/tia_loop.ff_hot_low` (exit 0)

```
tia_loop ff_hot_low: vin_dc=0.32447
  vout_dc=0.31055
  supply_ua=638.42
  rin_ohm=62.513
  xin_ohm=21.913
  zt_ohm=936.49
  z_t_deg=-7.3036
  phase_margin_deg=56.42
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.4196 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45267
  vout_dc=0.4441
  supply_ua=574.49
  rin_ohm=63.315
  xin_ohm=20.581
  zt_ohm=828.61
  z_t_deg=-6.8195
  phase_margin_deg=56.234
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.2342 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.37749
  vout_dc=0.36013
  supply_ua=642.26
  rin_ohm=48.523
  xin_ohm=16.698
  zt_ohm=1036.3
  z_t_deg=-6.4002
  phase_margin_deg=56.779
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.7791 deg (at least 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_high --out build/crossings/tia_loop.ff_wcs_high` (exit 0)

```
tia_loop ff_wcs_high: vin_dc=0.38542
  vout_dc=0.36334
  supply_ua=689.24
  rin_ohm=43.46
  xin_ohm=14.745
  zt_ohm=1042.4
  z_t_deg=-5.9712
  phase_margin_deg=56.804
  unity_mhz=190.55
row tia_phase_margin
  met on the schematic: 56.8045 deg (at least 55) at ff_wcs_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_low --out build/crossings/tia_loop.tt_cold_low` (exit 0)

```
tia_loop tt_cold_low: vin_dc=0.44243
  vout_dc=0.43635
  supply_ua=521.86
  rin_ohm=58.521
  xin_ohm=18.901
  zt_ohm=918.3
  z_t_deg=-6.9062
  phase_margin_deg=57.425
  unity_mhz=165.96
row tia_phase_margin
  met on the schematic: 57.425 deg (at least 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_high --out build/crossings/tia_loop.tt_cold_high` (exit 0)

```
tia_loop tt_cold_high: vin_dc=0.4614
  vout_dc=0.44547
  supply_ua=622.77
  rin_ohm=42.755
  xin_ohm=13.743
  zt_ohm=937.68
  z_t_deg=-5.5209
  phase_margin_deg=56.552
  unity_mhz=199.53
row tia_phase_margin
  met on the schematic: 56.5523 deg (at least 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_low --out build/crossings/tia_loop.ff_cold_low` (exit 0)

```
tia_loop ff_cold_low: vin_dc=0.40269
  vout_dc=0.39256
  supply_ua=570.35
  rin_ohm=49.702
  xin_ohm=16.433
  zt_ohm=928.28
  z_t_deg=-6.2757
  phase_margin_deg=57.224
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 57.2241 deg (at least 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_high --out build/crossings/tia_loop.ss_cold_high` (exit 0)

```
tia_loop ss_cold_high: vin_dc=0.5055
  vout_dc=0.49366
  supply_ua=574.37
  rin_ohm=46.45
  xin_ohm=15.02
  zt_ohm=933.34
  z_t_deg=-5.737
  phase_margin_deg=56.017
  unity_mhz=190.55
row tia_phase_margin
  met on the schematic: 56.0166 deg (at least 55) at ss_cold_high
```

## comp_tran

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_typ_rc --out build/crossings/comp_tran.ss_cold_typ_rc` (exit 0)

```
comp_tran ss_cold_typ_rc: idd_ua=99.075
  rest_qd_v=0.56566
  rest_qdb_v=0.56566
  rest_q_v=2.8399e-05
  gain_vv=48.873
  lead_deg=35.278
  pre_vv=8.5549
  pre_deg=35.072
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1171e-06..1.1175e-06
  tqf=1.0865e-06..1.0865e-06
  qdhi=1.0642..1.0729
  qdlo=0.094827..0.12788
  qr1=1.1736e-06..1.1784e-06
  qr2=1.1817e-06..1.1859e-06
  qf1=1.1428e-06..1.1469e-06
  qf2=1.1532e-06..1.1577e-06
  br1=1.1418e-06..1.1468e-06
  br2=1.1495e-06..1.1522e-06
  bf1=1.1727e-06..1.1776e-06
  bf2=1.1809e-06..1.1834e-06
  cr1=1.1514e-06..1.1533e-06
  cr5=1.4005e-06..1.4024e-06
  clkhi=0.51698..0.52246
  supply=1.08
  icomp=-0.00010178..-0.00010004
  delay_ns=-3.177
  skew_ns=-0.072
  edge_ns=6.333 and 14 more
row comp_duty
  met on the schematic: 48.3759 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=132.77
  rest_qd_v=0.7735
  rest_qdb_v=0.77354
  rest_q_v=0.0018883
  gain_vv=27.385
  lead_deg=30.97
  pre_vv=6.1152
  pre_deg=31.787
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1163e-06..1.1164e-06
  tqf=1.0852e-06..1.0854e-06
  qdhi=1.0478..1.074
  qdlo=0.38961..0.4848
  qr1=1.1722e-06..1.1773e-06
  qr2=1.1814e-06..1.1852e-06
  qf1=1.1404e-06..1.1444e-06
  qf2=1.1505e-06..1.1572e-06
  br1=1.141e-06..1.146e-06
  br2=1.1489e-06..1.1514e-06
  bf1=1.1706e-06..1.1753e-06
  bf2=1.1795e-06..1.1831e-06
  cr1=1.1492e-06..1.1518e-06
  cr5=1.3983e-06..1.4008e-06
  clkhi=0.51571..0.54113
  supply=1.08
  icomp=-0.00013343..-0.00013311
  delay_ns=-4.287
  skew_ns=-0.106
  edge_ns=6.072 and 14 more
row comp_duty
  met on the schematic: 50.105 % (at least 45
  at most 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_bcs_rc --out build/crossings/comp_tran.ss_bcs_rc` (exit 0)

```
comp_tran ss_bcs_rc: idd_ua=124.63
  rest_qd_v=0.69994
  rest_qdb_v=0.69994
  rest_q_v=3.6487e-06
  gain_vv=29.812
  lead_deg=30.544
  pre_vv=5.8396
  pre_deg=30.647
  t0=1.1208e-06..1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1162e-06..1.1165e-06
  tqf=1.0855e-06..1.0855e-06
  qdhi=1.135..1.1886
  qdlo=0.26651..0.37165
  qr1=1.1718e-06..1.176e-06
  qr2=1.1819e-06..1.1881e-06
  qf1=1.1393e-06..1.1448e-06
  qf2=1.1513e-06..1.1563e-06
  br1=1.1397e-06..1.1448e-06
  br2=1.1493e-06..1.1541e-06
  bf1=1.169e-06..1.1756e-06
  bf2=1.18e-06..1.1828e-06
  cr1=1.15e-06..1.1518e-06
  cr5=1.399e-06..1.4008e-06
  clkhi=0.57919..0.58983
  supply=1.2
  icomp=-0.00012467..-0.00012332
  delay_ns=-4.1865
  skew_ns=-0.109
  edge_ns=6.458 and 14 more
row comp_duty
  met on the schematic: 49.1526 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=137.96
  rest_qd_v=0.83974
  rest_qdb_v=0.83979
  rest_q_v=0.00023195
  gain_vv=59.634
  lead_deg=36.095
  pre_vv=9.9621
  pre_deg=36.648
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.116e-06..1.1161e-06
  tqf=1.0853e-06..1.0853e-06
  qdhi=1.1886..1.1967
  qdlo=0.34166..0.41951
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
  clkhi=0.58272..0.60803
  supply=1.2
  icomp=-0.00013843..-0.00013819
  delay_ns=-4.5155
  skew_ns=-0.299
  edge_ns=4.444 and 14 more
row comp_duty
  met on the schematic: 50.6693 % (at least 45
  at most 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_high --out build/crossings/comp_tran.ff_wcs_high` (exit 0)

```
comp_tran ff_wcs_high: idd_ua=145.38
  rest_qd_v=0.95718
  rest_qdb_v=0.95729
  rest_q_v=0.00025808
  gain_vv=63.655
  lead_deg=36.835
  pre_vv=10.466
  pre_deg=37.586
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1158e-06..1.1159e-06
  tqf=1.085e-06..1.0851e-06
  qdhi=1.3093..1.317
  qdlo=0.43953..0.51993
  qr1=1.1748e-06..1.1777e-06
  qr2=1.18e-06..1.1822e-06
  qf1=1.1417e-06..1.1449e-06
  qf2=1.1497e-06..1.1542e-06
  br1=1.1442e-06..1.1466e-06
  br2=1.1482e-06..1.1495e-06
  bf1=1.1722e-06..1.1759e-06
  bf2=1.1784e-06..1.1807e-06
  cr1=1.1478e-06..1.1497e-06
  cr5=1.3969e-06..1.3987e-06
  clkhi=0.64354..0.66979
  supply=1.32
  icomp=-0.00014605..-0.00014568
  delay_ns=-4.748
  skew_ns=-0.288
  edge_ns=4.781 and 14 more
row comp_duty
  met on the schematic: 50.7415 % (at least 45
  at most 55) at ff_wcs_high
```

`signoff sim crossings/crossings.toml comp_tran --corner tt_cold_low --out build/crossings/comp_tran.tt_cold_low` (exit 0)

```
comp_tran tt_cold_low: idd_ua=118.38
  rest_qd_v=0.60906
  rest_qdb_v=0.60906
  rest_q_v=2.3579e-06
  gain_vv=56.249
  lead_deg=35.068
  pre_vv=8.3544
  pre_deg=34.821
  t0=1.1208e-06
  t1=1.0896e-06..1.0896e-06
  tqr=1.1163e-06..1.1168e-06
  tqf=1.0856e-06..1.0858e-06
  qdhi=1.0652..1.0751
  qdlo=0.12024..0.15547
  qr1=1.1741e-06..1.1781e-06
  qr2=1.181e-06..1.1839e-06
  qf1=1.1423e-06..1.146e-06
  qf2=1.1508e-06..1.1555e-06
  br1=1.143e-06..1.1467e-06
  br2=1.1488e-06..1.1507e-06
  bf1=1.1725e-06..1.1769e-06
  bf2=1.1798e-06..1.1822e-06
  cr1=1.1496e-06..1.1513e-06
  cr5=1.3987e-06..1.4003e-06
  clkhi=0.51773..0.53669
  supply=1.08
  icomp=-0.00011695..-0.00011489
  delay_ns=-3.9165
  skew_ns=-0.139
  edge_ns=4.813 and 14 more
row comp_duty
  met on the schematic: 49.694 % (at least 45
  at most 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml comp_tran --corner tt_cold_high --out build/crossings/comp_tran.tt_cold_high` (exit 0)

```
comp_tran tt_cold_high: idd_ua=138.17
  rest_qd_v=0.84005
  rest_qdb_v=0.84006
  rest_q_v=3.4338e-06
  gain_vv=65.811
  lead_deg=36.728
  pre_vv=9.4502
  pre_deg=37.031
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1158e-06..1.116e-06
  tqf=1.0851e-06..1.0851e-06
  qdhi=1.3047..1.316
  qdlo=0.28475..0.34122
  qr1=1.1741e-06..1.1776e-06
  qr2=1.1802e-06..1.1828e-06
  qf1=1.1416e-06..1.145e-06
  qf2=1.1498e-06..1.1551e-06
  br1=1.1436e-06..1.1465e-06
  br2=1.1483e-06..1.1499e-06
  bf1=1.172e-06..1.176e-06
  bf2=1.1787e-06..1.1813e-06
  cr1=1.1483e-06..1.1503e-06
  cr5=1.3974e-06..1.3993e-06
  clkhi=0.62485..0.66017
  supply=1.32
  icomp=-0.00013854..-0.00013845
  delay_ns=-4.6335
  skew_ns=-0.251
  edge_ns=4.729 and 14 more
row comp_duty
  met on the schematic: 50.0125 % (at least 45
  at most 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_cold_low --out build/crossings/comp_tran.ff_cold_low` (exit 0)

```
comp_tran ff_cold_low: idd_ua=127.75
  rest_qd_v=0.67106
  rest_qdb_v=0.67107
  rest_q_v=1.2638e-05
  gain_vv=55.563
  lead_deg=35.522
  pre_vv=8.6811
  pre_deg=35.89
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.116e-06..1.1163e-06
  tqf=1.0853e-06..1.0854e-06
  qdhi=1.0656..1.0762
  qdlo=0.18967..0.24516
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
  clkhi=0.51396..0.54338
  supply=1.08
  icomp=-0.00012778..-0.00012671
  delay_ns=-4.3605
  skew_ns=-0.277
  edge_ns=4.508 and 14 more
row comp_duty
  met on the schematic: 50.3133 % (at least 45
  at most 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_high --out build/crossings/comp_tran.ss_cold_high` (exit 0)

```
comp_tran ss_cold_high: idd_ua=131.24
  rest_qd_v=0.77129
  rest_qdb_v=0.77129
  rest_q_v=7.8988e-07
  gain_vv=71.13
  lead_deg=37.059
  pre_vv=9.7587
  pre_deg=36.771
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1157e-06..1.1163e-06
  tqf=1.0851e-06..1.0853e-06
  qdhi=1.3041..1.3151
  qdlo=0.19471..0.23436
  qr1=1.1741e-06..1.1778e-06
  qr2=1.1804e-06..1.1829e-06
  qf1=1.1416e-06..1.1455e-06
  qf2=1.1498e-06..1.1545e-06
  br1=1.1434e-06..1.1466e-06
  br2=1.1485e-06..1.1501e-06
  bf1=1.172e-06..1.1764e-06
  bf2=1.179e-06..1.1812e-06
  cr1=1.1487e-06..1.1501e-06
  cr5=1.3978e-06..1.3992e-06
  clkhi=0.63037..0.65989
  supply=1.32
  icomp=-0.00013072..-0.00012874
  delay_ns=-4.3915
  skew_ns=-0.223
  edge_ns=4.361 and 14 more
row comp_duty
  met on the schematic: 49.9916 % (at least 45
  at most 55) at ss_cold_high
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=118.59
  gain_vv=0.016049
  vbc=-6.6161e-10
  vbs=-1.8088e-09
  qbc=1.0676e-07
  qbs=2.8577e-07
  nbc=2.5209e-13
  nbs=-7.6192e-14
  cbc=-2.9264e-13
  cbs=1.2226e-13
  vac=-4.4908e-10
  vas=-1.6676e-09
  iac=-7.7714e-13
  ias=-2.2486e-11
  high=0.11567
  low=0.10193
  ipeak=9.0354e-05
  t_fall=1.0861e-06
  t_rise=1.1173e-06
  t_next=1.1484e-06
  top_max=0.11566
  top_min=0.11357
  bottom_max=0.10352
  bottom_min=0.10198
  zout_re_ohm=6.5981
  zout_im_ohm=9.2241
  swing_mv=13.737
  flat_pct=15.271
  crystal_ua=90.354
  delay_ns=0.068071 and 7 more
row driver_phase_margin
  met on the schematic: 67.2594 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=180.08
  gain_vv=0.013895
  vbc=-9.1528e-10
  vbs=-1.8886e-09
  qbc=9.5534e-08
  qbs=1.8841e-07
  nbc=2.503e-13
  nbs=-1.0477e-13
  cbc=-3.0555e-13
  cbs=1.6181e-13
  vac=-7.3204e-10
  vas=-1.6297e-09
  iac=-3.9671e-12
  ias=-2.4036e-11
  high=0.18546
  low=0.17204
  ipeak=9.8149e-05
  t_fall=1.0852e-06
  t_rise=1.1162e-06
  t_next=1.1475e-06
  top_max=0.18546
  top_min=0.18381
  bottom_max=0.17315
  bottom_min=0.17204
  zout_re_ohm=11.71
  zout_im_ohm=5.6909
  swing_mv=13.423
  flat_pct=12.296
  crystal_ua=98.149
  delay_ns=0.17834 and 7 more
row driver_phase_margin
  met on the schematic: 74.1126 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=162.38
  gain_vv=0.015668
  vbc=-9.8094e-10
  vbs=-1.8667e-09
  qbc=1.3487e-07
  qbs=2.5136e-07
  nbc=2.2875e-13
  nbs=-1.0437e-13
  cbc=-3.0159e-13
  cbs=1.7343e-13
  vac=-7.8319e-10
  vas=-1.761e-09
  iac=-4.8741e-12
  ias=-2.5431e-11
  high=0.16468
  low=0.15033
  ipeak=0.00010446
  t_fall=1.0851e-06
  t_rise=1.1162e-06
  t_next=1.1474e-06
  top_max=0.16467
  top_min=0.16284
  bottom_max=0.15132
  bottom_min=0.15033
  zout_re_ohm=5.4468
  zout_im_ohm=6.732
  swing_mv=14.35
  flat_pct=12.777
  crystal_ua=104.45
  delay_ns=0.085525 and 7 more
row driver_phase_margin
  met on the schematic: 67.2778 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=221.19
  gain_vv=0.015958
  vbc=-1.0183e-09
  vbs=-2.0092e-09
  qbc=1.2265e-07
  qbs=2.3335e-07
  nbc=2.9058e-13
  nbs=-1.2735e-13
  cbc=-3.2548e-13
  cbs=1.7872e-13
  vac=-7.7545e-10
  vas=-1.7415e-09
  iac=-6.1574e-12
  ias=-3.1479e-11
  high=0.22594
  low=0.21127
  ipeak=0.00013099
  t_fall=1.0849e-06
  t_rise=1.1158e-06
  t_next=1.1472e-06
  top_max=0.22591
  top_min=0.22378
  bottom_max=0.21279
  bottom_min=0.21132
  zout_re_ohm=9.646
  zout_im_ohm=5.8286
  swing_mv=14.677
  flat_pct=14.527
  crystal_ua=130.99
  delay_ns=0.14706 and 7 more
row driver_phase_margin
  met on the schematic: 73.6299 deg (at least 45) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_high --out build/crossings/drv_loop.ff_wcs_high` (exit 0)

```
drv_loop ff_wcs_high: rest_xdrv_mv=233.83
  gain_vv=0.016157
  vbc=-1.0934e-09
  vbs=-2.0501e-09
  qbc=1.3036e-07
  qbs=2.3645e-07
  nbc=2.9391e-13
  nbs=-1.3867e-13
  cbc=-3.322e-13
  cbs=1.9096e-13
  vac=-8.3608e-10
  vas=-1.7311e-09
  iac=-8.282e-12
  ias=-3.4251e-11
  high=0.23899
  low=0.2239
  ipeak=0.00014476
  t_fall=1.0847e-06
  t_rise=1.1155e-06
  t_next=1.147e-06
  top_max=0.2388
  top_min=0.23636
  bottom_max=0.22546
  bottom_min=0.22405
  zout_re_ohm=10.516
  zout_im_ohm=4.9693
  swing_mv=15.089
  flat_pct=16.194
  crystal_ua=144.76
  delay_ns=0.13802 and 7 more
row driver_phase_margin
  met on the schematic: 74.4577 deg (at least 45) at ff_wcs_high
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_low --out build/crossings/drv_loop.tt_cold_low` (exit 0)

```
drv_loop tt_cold_low: rest_xdrv_mv=158.53
  gain_vv=0.015014
  vbc=-7.9185e-10
  vbs=-1.7406e-09
  qbc=1.2549e-07
  qbs=2.7136e-07
  nbc=2.4165e-13
  nbs=-9.3411e-14
  cbc=-2.8093e-13
  cbs=1.424e-13
  vac=-5.6993e-10
  vas=-1.6012e-09
  iac=-3.0518e-12
  ias=-2.4492e-11
  high=0.15683
  low=0.14339
  ipeak=9.9968e-05
  t_fall=1.0854e-06
  t_rise=1.1165e-06
  t_next=1.1476e-06
  top_max=0.15682
  top_min=0.15484
  bottom_max=0.14496
  bottom_min=0.1434
  zout_re_ohm=6.7195
  zout_im_ohm=8.2234
  swing_mv=13.434
  flat_pct=14.804
  crystal_ua=99.969
  delay_ns=0.061571 and 7 more
row driver_phase_margin
  met on the schematic: 68.4715 deg (at least 45) at tt_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_high --out build/crossings/drv_loop.tt_cold_high` (exit 0)

```
drv_loop tt_cold_high: rest_xdrv_mv=225.86
  gain_vv=0.016754
  vbc=-1.0385e-09
  vbs=-1.8651e-09
  qbc=1.5384e-07
  qbs=2.8106e-07
  nbc=2.5083e-13
  nbs=-1.216e-13
  cbc=-3.0197e-13
  cbs=1.8174e-13
  vac=-7.843e-10
  vas=-1.7835e-09
  iac=-8.3346e-12
  ias=-3.4668e-11
  high=0.22506
  low=0.20987
  ipeak=0.0001483
  t_fall=1.0847e-06
  t_rise=1.1157e-06
  t_next=1.147e-06
  top_max=0.22475
  top_min=0.22299
  bottom_max=0.21169
  bottom_min=0.21009
  zout_re_ohm=3.8923
  zout_im_ohm=6.3961
  swing_mv=15.194
  flat_pct=11.572
  crystal_ua=148.3
  delay_ns=-0.071946 and 7 more
row driver_phase_margin
  met on the schematic: 68.2302 deg (at least 45) at tt_cold_high
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_cold_low --out build/crossings/drv_loop.ff_cold_low` (exit 0)

```
drv_loop ff_cold_low: rest_xdrv_mv=192.59
  gain_vv=0.014929
  vbc=-8.6422e-10
  vbs=-1.6936e-09
  qbc=1.2625e-07
  qbs=2.4584e-07
  nbc=2.3247e-13
  nbs=-1.0257e-13
  cbc=-2.7374e-13
  cbs=1.5267e-13
  vac=-6.3541e-10
  vas=-1.5606e-09
  iac=-4.9713e-12
  ias=-2.7308e-11
  high=0.19302
  low=0.17975
  ipeak=0.00011373
  t_fall=1.085e-06
  t_rise=1.116e-06
  t_next=1.1473e-06
  top_max=0.19295
  top_min=0.1911
  bottom_max=0.18132
  bottom_min=0.17978
  zout_re_ohm=6.1906
  zout_im_ohm=7.2519
  swing_mv=13.265
  flat_pct=13.894
  crystal_ua=113.73
  delay_ns=0.025725 and 7 more
row driver_phase_margin
  met on the schematic: 68.9878 deg (at least 45) at ff_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_high --out build/crossings/drv_loop.ss_cold_high` (exit 0)

```
drv_loop ss_cold_high: rest_xdrv_mv=185.91
  gain_vv=0.018039
  vbc=-1.0322e-09
  vbs=-1.9173e-09
  qbc=1.6473e-07
  qbs=3.1128e-07
  nbc=2.5954e-13
  nbs=-1.2144e-13
  cbc=-3.102e-13
  cbs=1.8142e-13
  vac=-7.7091e-10
  vas=-1.8559e-09
  iac=-7.0884e-12
  ias=-3.3867e-11
  high=0.18257
  low=0.16672
  ipeak=0.00014287
  t_fall=1.0849e-06
  t_rise=1.1159e-06
  t_next=1.1471e-06
  top_max=0.18226
  top_min=0.18028
  bottom_max=0.16866
  bottom_min=0.16694
  zout_re_ohm=3.2845
  zout_im_ohm=7.0265
  swing_mv=15.843
  flat_pct=12.507
  crystal_ua=142.87
  delay_ns=-0.070454 and 7 more
row driver_phase_margin
  met on the schematic: 67.332 deg (at least 45) at ss_cold_high
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 0)

```
c0_loop ss_cold_typ_rc: worst_db=-14.649
  peak_db=-3.96
row c0_loop
  met on the schematic: -14.6491 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-10.645
  peak_db=-5.0221
row c0_loop
  met on the schematic: -10.6445 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-14.815
  peak_db=-7.5277
row c0_loop
  met on the schematic: -14.8152 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 0)

```
c0_loop ff_wcs_rc: worst_db=-6.5891
  peak_db=1.5936
row c0_loop
  met on the schematic: -6.58914 dB (at most -6) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_high --out build/crossings/c0_loop.ff_wcs_high` (exit 1)

```
c0_loop ff_wcs_high: worst_db=-3.8083
  peak_db=3.6096
row c0_loop
  missed on the schematic: -3.80831 dB (at most -6) at ff_wcs_high
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_low --out build/crossings/c0_loop.tt_cold_low` (exit 0)

```
c0_loop tt_cold_low: worst_db=-10.273
  peak_db=-0.98885
row c0_loop
  met on the schematic: -10.2734 dB (at most -6) at tt_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_high --out build/crossings/c0_loop.tt_cold_high` (exit 0)

```
c0_loop tt_cold_high: worst_db=-8.4518
  peak_db=0.73714
row c0_loop
  met on the schematic: -8.45178 dB (at most -6) at tt_cold_high
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_cold_low --out build/crossings/c0_loop.ff_cold_low` (exit 0)

```
c0_loop ff_cold_low: worst_db=-9.2609
  peak_db=-0.31881
row c0_loop
  met on the schematic: -9.26093 dB (at most -6) at ff_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_high --out build/crossings/c0_loop.ss_cold_high` (exit 0)

```
c0_loop ss_cold_high: worst_db=-7.8488
  peak_db=1.4484
row c0_loop
  met on the schematic: -7.84883 dB (at most -6) at ss_cold_high
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 0)

```
kloop ss_cold_typ_rc: k=9.5295
  k_phase_deg=-10.815
  rtot_small_ohm=80.999
  limit_ua=96.773
  t90_ms=1.3732
row start_gain
  met on the schematic: 9.52948 (at least 5) at ss_cold_typ_rc
row start_time
  met on the schematic: 1.3732 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=4.9624
  k_phase_deg=-3.9347
  rtot_small_ohm=81.499
  limit_ua=98.702
  t90_ms=1.9077
row start_gain
  missed on the schematic: 4.96238 (at least 5) at ff_hot_low
row start_time
  met on the schematic: 1.90771 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 0)

```
kloop ss_bcs_rc: k=5.4313
  k_phase_deg=0.60451
  rtot_small_ohm=76.359
  limit_ua=102.92
  t90_ms=1.9232
row start_gain
  met on the schematic: 5.43133 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 1.92321 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=17.417
  k_phase_deg=-5.9434
  rtot_small_ohm=65.109
  limit_ua=125.88
  t90_ms=1.4533
row start_gain
  met on the schematic: 17.4167 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.45333 ms (at most 2.7) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_high --out build/crossings/kloop.ff_wcs_high` (exit 0)

```
kloop ff_wcs_high: k=20.629
  k_phase_deg=-4.6207
  rtot_small_ohm=59.644
  limit_ua=135.15
  t90_ms=1.5386
row start_gain
  met on the schematic: 20.6289 (at least 5) at ff_wcs_high
row start_time
  met on the schematic: 1.53855 ms (at most 2.7) at ff_wcs_high
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_low --out build/crossings/kloop.tt_cold_low` (exit 0)

```
kloop tt_cold_low: k=11.78
  k_phase_deg=-6.0228
  rtot_small_ohm=73.837
  limit_ua=102.23
  t90_ms=1.406
row start_gain
  met on the schematic: 11.78 (at least 5) at tt_cold_low
row start_time
  met on the schematic: 1.40597 ms (at most 2.7) at tt_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_high --out build/crossings/kloop.tt_cold_high` (exit 0)

```
kloop tt_cold_high: k=20.982
  k_phase_deg=-0.87277
  rtot_small_ohm=55.312
  limit_ua=135.2
  t90_ms=1.6542
row start_gain
  met on the schematic: 20.9824 (at least 5) at tt_cold_high
row start_time
  met on the schematic: 1.6542 ms (at most 2.7) at tt_cold_high
```

`signoff sim crossings/crossings.toml kloop --corner ff_cold_low --out build/crossings/kloop.ff_cold_low` (exit 0)

```
kloop ff_cold_low: k=13.623
  k_phase_deg=-3.4542
  rtot_small_ohm=64.621
  limit_ua=111.55
  t90_ms=1.546
row start_gain
  met on the schematic: 13.623 (at least 5) at ff_cold_low
row start_time
  met on the schematic: 1.54605 ms (at most 2.7) at ff_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_cold_high --out build/crossings/kloop.ss_cold_high` (exit 0)

```
kloop ss_cold_high: k=22.507
  k_phase_deg=-1.1189
  rtot_small_ohm=58.516
  limit_ua=132.55
  t90_ms=1.5451
row start_gain
  met on the schematic: 22.5071 (at least 5) at ss_cold_high
row start_time
  met on the schematic: 1.5451 ms (at most 2.7) at ss_cold_high
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_high_bcs --out build/crossings/kloop.ff_hot_high_bcs` (exit 1)

```
kloop ff_hot_high_bcs: k=3.8962
  k_phase_deg=3.5955
  rtot_small_ohm=68.387
  limit_ua=108.55
  t90_ms=2.7527
row start_gain
  missed on the schematic: 3.89621 (at least 5) at ff_hot_high_bcs
row start_time
  missed on the schematic: 2.75266 ms (at most 2.7) at ff_hot_high_bcs
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low_bcs --out build/crossings/kloop.ff_hot_low_bcs` (exit 1)

```
kloop ff_hot_low_bcs: k=2.6632
  k_phase_deg=1.2806
  rtot_small_ohm=80.836
  limit_ua=88.023
  t90_ms=3.4
row start_gain
  missed on the schematic: 2.6632 (at least 5) at ff_hot_low_bcs
row start_time
  missed on the schematic: 3.39997 ms (at most 2.7) at ff_hot_low_bcs
```

## overtone

`signoff sim crossings/crossings.toml overtone --corner ss_cold_typ_rc --out build/crossings/overtone.ss_cold_typ_rc` (exit 0)

```
overtone ss_cold_typ_rc: base_per_ms=20.593
  overtone_per_ms=2.1569
  mode_ratio_db=88.707
row overtone_race
  met on the schematic: 88.7067 dB (at least 20) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_hot_low --out build/crossings/overtone.ff_hot_low` (exit 0)

```
overtone ff_hot_low: base_per_ms=9.6303
  overtone_per_ms=1.3638
  mode_ratio_db=85.053
row overtone_race
  met on the schematic: 85.0526 dB (at least 20) at ff_hot_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_bcs_rc --out build/crossings/overtone.ss_bcs_rc` (exit 0)

```
overtone ss_bcs_rc: base_per_ms=9.8254
  overtone_per_ms=7.2418
  mode_ratio_db=26.055
row overtone_race
  met on the schematic: 26.0545 dB (at least 20) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_wcs_rc --out build/crossings/overtone.ff_wcs_rc` (exit 0)

```
overtone ff_wcs_rc: base_per_ms=29.997
  overtone_per_ms=3.6938
  mode_ratio_db=86.884
row overtone_race
  met on the schematic: 86.8836 dB (at least 20) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_wcs_high --out build/crossings/overtone.ff_wcs_high` (exit 0)

```
overtone ff_wcs_high: base_per_ms=32.367
  overtone_per_ms=3.9667
  mode_ratio_db=86.942
row overtone_race
  met on the schematic: 86.9418 dB (at least 20) at ff_wcs_high
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_low --out build/crossings/overtone.tt_cold_low` (exit 0)

```
overtone tt_cold_low: base_per_ms=22.528
  overtone_per_ms=6.1767
  mode_ratio_db=71.918
row overtone_race
  met on the schematic: 71.9175 dB (at least 20) at tt_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_high --out build/crossings/overtone.tt_cold_high` (exit 0)

```
overtone tt_cold_high: base_per_ms=30.623
  overtone_per_ms=14.145
  mode_ratio_db=53.318
row overtone_race
  met on the schematic: 53.3175 dB (at least 20) at tt_cold_high
```

`signoff sim crossings/crossings.toml overtone --corner ff_cold_low --out build/crossings/overtone.ff_cold_low` (exit 0)

```
overtone ff_cold_low: base_per_ms=22.677
  overtone_per_ms=8.5352
  mode_ratio_db=61.79
row overtone_race
  met on the schematic: 61.7903 dB (at least 20) at ff_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_cold_high --out build/crossings/overtone.ss_cold_high` (exit 0)

```
overtone ss_cold_high: base_per_ms=34.715
  overtone_per_ms=15.772
  mode_ratio_db=54.068
row overtone_race
  met on the schematic: 54.0682 dB (at least 20) at ss_cold_high
```

## pulling

`signoff sim crossings/crossings.toml pulling --corner ff_hot_high_bcs --out build/crossings/pulling.ff_hot_high_bcs` (exit 0)

```
pulling ff_hot_high_bcs: phi_deg=6.931
  rtot_ohm=74.664
  signed_ppm=2.647
  pulling_ppm=2.647
  amplitude_mv=99.079
  current_ua=116.36
  source_deg=-0.037386
  comparator_deg=29.928
  driver_deg=0.014634
  crystal_deg=-15.615
  tia_deg=-7.3601
  budget_sum_deg=6.931
row pulling
  met on the schematic: 2.64697 ppm (at most 5) at ff_hot_high_bcs
```

`signoff sim crossings/crossings.toml pulling --corner ff_hot_low_bcs --out build/crossings/pulling.ff_hot_low_bcs` (exit 0)

```
pulling ff_hot_low_bcs: phi_deg=4.9553
  rtot_ohm=89.416
  signed_ppm=2.2609
  pulling_ppm=2.2609
  amplitude_mv=74.792
  current_ua=89.277
  source_deg=-0.037617
  comparator_deg=30.066
  driver_deg=-0.46302
  crystal_deg=-16.272
  tia_deg=-8.3388
  budget_sum_deg=4.9553
row pulling
  met on the schematic: 2.26092 ppm (at most 5) at ff_hot_low_bcs
```

## steady

`signoff sim crossings/crossings.toml steady --corner ff_hot_high_bcs --out build/crossings/steady.ff_hot_high_bcs` (exit 0)

```
steady ff_hot_high_bcs: slope_middle_ua_per_us=-0.036256
  slope_low_ua_per_us=0.087144
  current_ua=109.39
  level_uw=0.036733
  duty_pct=48.13
  power_uw=795.56
  closed_ppm=3.5331
  headroom_v=0.59684
  asymmetry_pct=0.41161
  bottom_v=0.21774
  flat_pct=11.345
  drive_mv=10.885
  xsns_mv=11.771
steady ff_hot_high_bcs mismatch: slope_middle_ua_per_us=-0.058806..-0.024817(sigma 0.0107)
  slope_low_ua_per_us=0.074946..0.095501(sigma 0.00613)
  current_ua=99.18..115.09(sigma 5.11)
  level_uw=0.030198..0.040663(sigma 0.00338)
  duty_pct=47.377..49.152(sigma 0.64)
  power_uw=774.09..816.04(sigma 13.7)
  closed_ppm=2.667..3.9386(sigma 0.398)
  headroom_v=0.57117..0.61448(sigma 0.0126)
  asymmetry_pct=0.2907..0.46033(sigma 0.0534)
  bottom_v=0.20699..0.22998(sigma 0.0069)
  flat_pct=8.3719..13.264(sigma 1.8)
  drive_mv=10.078..11.289(sigma 0.377)
  xsns_mv=10.87..12.283(sigma 0.437)
row drive_level
  met on the schematic: 0.0367328 uW (at least 0.01
  at most 5) at ff_hot_high_bcs
row duty
  met on the schematic: 48.1297 % (at least 45
  at most 55) at ff_hot_high_bcs
row duty_mismatch
  met on the schematic: 47.3766 % (at least 45
  at most 55) at ff_hot_high_bcs sample 5; 10 values from 47.377 to 49.152
```

`signoff sim crossings/crossings.toml steady --corner ff_hot_low_bcs --out build/crossings/steady.ff_hot_low_bcs` (exit 0)

```
steady ff_hot_low_bcs: slope_middle_ua_per_us=-0.098901
  slope_low_ua_per_us=0.046496
  current_ua=82.348
  level_uw=0.020819
  duty_pct=47.667
  power_uw=569.17
  closed_ppm=3.1855
  headroom_v=0.39687
  asymmetry_pct=0.50327
  bottom_v=0.23521
  flat_pct=8.0293
  drive_mv=9.8696
  xsns_mv=10.972
steady ff_hot_low_bcs mismatch: slope_middle_ua_per_us=-0.1198..-0.083371(sigma 0.0108)
  slope_low_ua_per_us=0.035674..0.056682(sigma 0.00644)
  current_ua=76.028..88.291(sigma 3.69)
  level_uw=0.017745..0.023932(sigma 0.00187)
  duty_pct=46.692..49.402(sigma 0.926)
  power_uw=555.05..584.7(sigma 9.67)
  closed_ppm=2.5484..3.6687(sigma 0.347)
  headroom_v=0.37168..0.4135(sigma 0.0121)
  asymmetry_pct=0.40799..0.57494(sigma 0.0519)
  bottom_v=0.22452..0.24408(sigma 0.00552)
  flat_pct=6.6211..9.4657(sigma 0.871)
  drive_mv=9.2143..10.184(sigma 0.321)
  xsns_mv=10.229..11.35(sigma 0.369)
row drive_level
  met on the schematic: 0.0208185 uW (at least 0.01
  at most 5) at ff_hot_low_bcs
row duty
  met on the schematic: 47.6668 % (at least 45
  at most 55) at ff_hot_low_bcs
row duty_mismatch
  met on the schematic: 46.6923 % (at least 45
  at most 55) at ff_hot_low_bcs sample 5; 10 values from 46.692 to 49.402
```

## powerup

`signoff sim crossings/crossings.toml powerup --corner ff_wcs_rc --out build/crossings/powerup.ff_wcs_rc` (exit 0)

```
powerup ff_wcs_rc: settle_us=6.4901
  spurious_pct=0.43318
  growth_per_ms=31.694
row powerup_spurious
  met on the schematic: 0.433181 % (at most 10) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml powerup --corner ff_wcs_high --out build/crossings/powerup.ff_wcs_high` (exit 0)

```
powerup ff_wcs_high: settle_us=6.4241
  spurious_pct=0.41792
  growth_per_ms=34.459
row powerup_spurious
  met on the schematic: 0.417918 % (at most 10) at ff_wcs_high
```
