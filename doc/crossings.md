# Crossings

Written by `make crossings` (tools/crossings.sh) on 2026-12-28. Each block's shortest bench, and the whole-core overtone bench, ran once at each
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
  rin_ohm=66.641
  xin_ohm=21.448
  zt_ohm=908.57
  z_t_deg=-7.4634
  phase_margin_deg=57.532
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 57.5319 deg (at least 55) at ss_cold_typ_rc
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
  met on the schematic: 56.4197 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45267
  vout_dc=0.4441
  supply_ua=574.49
  rin_ohm=63.315
  xin_ohm=20.58
  zt_ohm=828.61
  z_t_deg=-6.8195
  phase_margin_deg=56.234
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.2344 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.37749
  vout_dc=0.36013
  supply_ua=642.26
  rin_ohm=48.522
  xin_ohm=16.698
  zt_ohm=1036.3
  z_t_deg=-6.4001
  phase_margin_deg=56.779
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.7794 deg (at least 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_high --out build/crossings/tia_loop.ff_wcs_high` (exit 0)

```
tia_loop ff_wcs_high: vin_dc=0.38542
  vout_dc=0.36334
  supply_ua=689.24
  rin_ohm=43.46
  xin_ohm=14.745
  zt_ohm=1042.4
  z_t_deg=-5.9711
  phase_margin_deg=56.805
  unity_mhz=190.55
row tia_phase_margin
  met on the schematic: 56.8047 deg (at least 55) at ff_wcs_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_low --out build/crossings/tia_loop.tt_cold_low` (exit 0)

```
tia_loop tt_cold_low: vin_dc=0.44243
  vout_dc=0.43635
  supply_ua=521.86
  rin_ohm=58.521
  xin_ohm=18.901
  zt_ohm=918.3
  z_t_deg=-6.9061
  phase_margin_deg=57.425
  unity_mhz=165.96
row tia_phase_margin
  met on the schematic: 57.4253 deg (at least 55) at tt_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_cold_high --out build/crossings/tia_loop.tt_cold_high` (exit 0)

```
tia_loop tt_cold_high: vin_dc=0.4614
  vout_dc=0.44547
  supply_ua=622.77
  rin_ohm=42.755
  xin_ohm=13.742
  zt_ohm=937.69
  z_t_deg=-5.5208
  phase_margin_deg=56.553
  unity_mhz=199.53
row tia_phase_margin
  met on the schematic: 56.5526 deg (at least 55) at tt_cold_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_low --out build/crossings/tia_loop.ff_cold_low` (exit 0)

```
tia_loop ff_cold_low: vin_dc=0.40269
  vout_dc=0.39256
  supply_ua=570.35
  rin_ohm=49.701
  xin_ohm=16.432
  zt_ohm=928.28
  z_t_deg=-6.2756
  phase_margin_deg=57.224
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 57.2245 deg (at least 55) at ff_cold_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_high --out build/crossings/tia_loop.ss_cold_high` (exit 0)

```
tia_loop ss_cold_high: vin_dc=0.5055
  vout_dc=0.49366
  supply_ua=574.37
  rin_ohm=46.45
  xin_ohm=15.019
  zt_ohm=933.34
  z_t_deg=-5.737
  phase_margin_deg=56.017
  unity_mhz=190.55
row tia_phase_margin
  met on the schematic: 56.0169 deg (at least 55) at ss_cold_high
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
  clkhi=0.51695..0.52229
  supply=1.08
  icomp=-0.00010179..-0.00010005
  delay_ns=-3.169
  skew_ns=-0.072
  edge_ns=6.371 and 14 more
row comp_duty
  met on the schematic: 48.3603 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=132.77
  rest_qd_v=0.7735
  rest_qdb_v=0.77354
  rest_q_v=0.0018883
  gain_vv=27.359
  lead_deg=30.97
  pre_vv=6.1149
  pre_deg=31.791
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
  clkhi=0.51599..0.54119
  supply=1.08
  icomp=-0.00013343..-0.00013311
  delay_ns=-4.28
  skew_ns=-0.106
  edge_ns=6.084 and 14 more
row comp_duty
  met on the schematic: 50.1106 % (at least 45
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
  clkhi=0.57944..0.58983
  supply=1.2
  icomp=-0.00012468..-0.00012332
  delay_ns=-4.1775
  skew_ns=-0.109
  edge_ns=6.475 and 14 more
row comp_duty
  met on the schematic: 49.1523 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=137.96
  rest_qd_v=0.83974
  rest_qdb_v=0.83979
  rest_q_v=0.00023195
  gain_vv=59.563
  lead_deg=36.095
  pre_vv=9.9616
  pre_deg=36.654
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
  clkhi=0.58284..0.60804
  supply=1.2
  icomp=-0.00013843..-0.00013819
  delay_ns=-4.511
  skew_ns=-0.298
  edge_ns=4.461 and 14 more
row comp_duty
  met on the schematic: 50.6697 % (at least 45
  at most 55) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_high --out build/crossings/comp_tran.ff_wcs_high` (exit 0)

```
comp_tran ff_wcs_high: idd_ua=145.38
  rest_qd_v=0.95718
  rest_qdb_v=0.95729
  rest_q_v=0.00025808
  gain_vv=63.581
  lead_deg=36.835
  pre_vv=10.465
  pre_deg=37.593
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1158e-06..1.1159e-06
  tqf=1.085e-06..1.0851e-06
  qdhi=1.3093..1.317
  qdlo=0.43989..0.52025
  qr1=1.1748e-06..1.1777e-06
  qr2=1.18e-06..1.1822e-06
  qf1=1.1417e-06..1.1449e-06
  qf2=1.1497e-06..1.1542e-06
  br1=1.1443e-06..1.1466e-06
  br2=1.1482e-06..1.1495e-06
  bf1=1.1722e-06..1.1759e-06
  bf2=1.1784e-06..1.1807e-06
  cr1=1.1478e-06..1.1497e-06
  cr5=1.3969e-06..1.3988e-06
  clkhi=0.64363..0.66982
  supply=1.32
  icomp=-0.00014605..-0.00014568
  delay_ns=-4.744
  skew_ns=-0.286
  edge_ns=4.804 and 14 more
row comp_duty
  met on the schematic: 50.7441 % (at least 45
  at most 55) at ff_wcs_high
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
  clkhi=0.51772..0.53662
  supply=1.08
  icomp=-0.00011696..-0.0001149
  delay_ns=-3.9105
  skew_ns=-0.139
  edge_ns=4.833 and 14 more
row comp_duty
  met on the schematic: 49.6866 % (at least 45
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
  clkhi=0.62491..0.66011
  supply=1.32
  icomp=-0.00013854..-0.00013845
  delay_ns=-4.6285
  skew_ns=-0.249
  edge_ns=4.747 and 14 more
row comp_duty
  met on the schematic: 50.0083 % (at least 45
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
  clkhi=0.51398..0.54332
  supply=1.08
  icomp=-0.00012778..-0.00012672
  delay_ns=-4.3555
  skew_ns=-0.277
  edge_ns=4.524 and 14 more
row comp_duty
  met on the schematic: 50.3078 % (at least 45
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
  clkhi=0.63033..0.65981
  supply=1.32
  icomp=-0.00013073..-0.00012876
  delay_ns=-4.386
  skew_ns=-0.222
  edge_ns=4.378 and 14 more
row comp_duty
  met on the schematic: 49.9855 % (at least 45
  at most 55) at ss_cold_high
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=118.59
  gain_vv=0.01605
  vbc=-6.5992e-10
  vbs=-1.8094e-09
  qbc=1.0641e-07
  qbs=2.858e-07
  nbc=2.5215e-13
  nbs=-7.5945e-14
  cbc=-2.9276e-13
  cbs=1.2198e-13
  vac=-4.4752e-10
  vas=-1.668e-09
  iac=-7.5595e-13
  ias=-2.2487e-11
  high=0.11567
  low=0.10194
  ipeak=9.0355e-05
  t_fall=1.0861e-06
  t_rise=1.1173e-06
  t_next=1.1484e-06
  top_max=0.11567
  top_min=0.11357
  bottom_max=0.10353
  bottom_min=0.10199
  zout_re_ohm=6.5982
  zout_im_ohm=9.224
  swing_mv=13.735
  flat_pct=15.268
  crystal_ua=90.355
  delay_ns=0.066259 and 7 more
row driver_phase_margin
  met on the schematic: 67.2588 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=180.08
  gain_vv=0.013895
  vbc=-9.1381e-10
  vbs=-1.889e-09
  qbc=9.535e-08
  qbs=1.884e-07
  nbc=2.5035e-13
  nbs=-1.0458e-13
  cbc=-3.0562e-13
  cbs=1.6157e-13
  vac=-7.3077e-10
  vas=-1.6301e-09
  iac=-3.9492e-12
  ias=-2.4036e-11
  high=0.18546
  low=0.17204
  ipeak=9.8136e-05
  t_fall=1.0852e-06
  t_rise=1.1162e-06
  t_next=1.1475e-06
  top_max=0.18546
  top_min=0.18381
  bottom_max=0.17316
  bottom_min=0.17205
  zout_re_ohm=11.71
  zout_im_ohm=5.6912
  swing_mv=13.419
  flat_pct=12.288
  crystal_ua=98.136
  delay_ns=0.17795 and 7 more
row driver_phase_margin
  met on the schematic: 74.112 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=162.38
  gain_vv=0.015668
  vbc=-9.7911e-10
  vbs=-1.8676e-09
  qbc=1.3454e-07
  qbs=2.5139e-07
  nbc=2.2884e-13
  nbs=-1.0414e-13
  cbc=-3.0175e-13
  cbs=1.7313e-13
  vac=-7.8147e-10
  vas=-1.7617e-09
  iac=-4.8494e-12
  ias=-2.5435e-11
  high=0.16468
  low=0.15033
  ipeak=0.00010445
  t_fall=1.0851e-06
  t_rise=1.1162e-06
  t_next=1.1474e-06
  top_max=0.16468
  top_min=0.16284
  bottom_max=0.15133
  bottom_min=0.15033
  zout_re_ohm=5.4466
  zout_im_ohm=6.732
  swing_mv=14.347
  flat_pct=12.766
  crystal_ua=104.45
  delay_ns=0.084585 and 7 more
row driver_phase_margin
  met on the schematic: 67.2771 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=221.19
  gain_vv=0.015958
  vbc=-1.0174e-09
  vbs=-2.0096e-09
  qbc=1.2248e-07
  qbs=2.3329e-07
  nbc=2.9063e-13
  nbs=-1.2721e-13
  cbc=-3.2556e-13
  cbs=1.7856e-13
  vac=-7.7461e-10
  vas=-1.7417e-09
  iac=-6.1424e-12
  ias=-3.1481e-11
  high=0.22594
  low=0.21127
  ipeak=0.00013098
  t_fall=1.0849e-06
  t_rise=1.1158e-06
  t_next=1.1472e-06
  top_max=0.22591
  top_min=0.22378
  bottom_max=0.21279
  bottom_min=0.21131
  zout_re_ohm=9.6461
  zout_im_ohm=5.8289
  swing_mv=14.675
  flat_pct=14.529
  crystal_ua=130.98
  delay_ns=0.14691 and 7 more
row driver_phase_margin
  met on the schematic: 73.6293 deg (at least 45) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_high --out build/crossings/drv_loop.ff_wcs_high` (exit 0)

```
drv_loop ff_wcs_high: rest_xdrv_mv=233.83
  gain_vv=0.016157
  vbc=-1.0925e-09
  vbs=-2.0506e-09
  qbc=1.302e-07
  qbs=2.364e-07
  nbc=2.9396e-13
  nbs=-1.3853e-13
  cbc=-3.3227e-13
  cbs=1.908e-13
  vac=-8.353e-10
  vas=-1.7314e-09
  iac=-8.2666e-12
  ias=-3.4254e-11
  high=0.23899
  low=0.2239
  ipeak=0.00014475
  t_fall=1.0847e-06
  t_rise=1.1155e-06
  t_next=1.147e-06
  top_max=0.2388
  top_min=0.23636
  bottom_max=0.22546
  bottom_min=0.22406
  zout_re_ohm=10.516
  zout_im_ohm=4.9693
  swing_mv=15.087
  flat_pct=16.198
  crystal_ua=144.75
  delay_ns=0.13784 and 7 more
row driver_phase_margin
  met on the schematic: 74.457 deg (at least 45) at ff_wcs_high
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_low --out build/crossings/drv_loop.tt_cold_low` (exit 0)

```
drv_loop tt_cold_low: rest_xdrv_mv=158.53
  gain_vv=0.015014
  vbc=-7.9061e-10
  vbs=-1.7412e-09
  qbc=1.2522e-07
  qbs=2.7135e-07
  nbc=2.4171e-13
  nbs=-9.323e-14
  cbc=-2.8103e-13
  cbs=1.422e-13
  vac=-5.688e-10
  vas=-1.6015e-09
  iac=-3.0343e-12
  ias=-2.4494e-11
  high=0.15683
  low=0.1434
  ipeak=9.9967e-05
  t_fall=1.0854e-06
  t_rise=1.1165e-06
  t_next=1.1476e-06
  top_max=0.15683
  top_min=0.15484
  bottom_max=0.14496
  bottom_min=0.14341
  zout_re_ohm=6.7196
  zout_im_ohm=8.2233
  swing_mv=13.432
  flat_pct=14.798
  crystal_ua=99.967
  delay_ns=0.060623 and 7 more
row driver_phase_margin
  met on the schematic: 68.471 deg (at least 45) at tt_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner tt_cold_high --out build/crossings/drv_loop.tt_cold_high` (exit 0)

```
drv_loop tt_cold_high: rest_xdrv_mv=225.86
  gain_vv=0.016754
  vbc=-1.0375e-09
  vbs=-1.8656e-09
  qbc=1.536e-07
  qbs=2.8102e-07
  nbc=2.5088e-13
  nbs=-1.2146e-13
  cbc=-3.0206e-13
  cbs=1.8157e-13
  vac=-7.8333e-10
  vas=-1.7838e-09
  iac=-8.3155e-12
  ias=-3.4672e-11
  high=0.22506
  low=0.20987
  ipeak=0.0001483
  t_fall=1.0847e-06
  t_rise=1.1157e-06
  t_next=1.147e-06
  top_max=0.22475
  top_min=0.22299
  bottom_max=0.21169
  bottom_min=0.2101
  zout_re_ohm=3.8924
  zout_im_ohm=6.3961
  swing_mv=15.192
  flat_pct=11.551
  crystal_ua=148.3
  delay_ns=-0.072307 and 7 more
row driver_phase_margin
  met on the schematic: 68.2296 deg (at least 45) at tt_cold_high
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_cold_low --out build/crossings/drv_loop.ff_cold_low` (exit 0)

```
drv_loop ff_cold_low: rest_xdrv_mv=192.59
  gain_vv=0.014929
  vbc=-8.6327e-10
  vbs=-1.694e-09
  qbc=1.2605e-07
  qbs=2.4579e-07
  nbc=2.3251e-13
  nbs=-1.0243e-13
  cbc=-2.7383e-13
  cbs=1.5251e-13
  vac=-6.3454e-10
  vas=-1.5609e-09
  iac=-4.9557e-12
  ias=-2.731e-11
  high=0.19302
  low=0.17976
  ipeak=0.00011372
  t_fall=1.085e-06
  t_rise=1.116e-06
  t_next=1.1473e-06
  top_max=0.19295
  top_min=0.19111
  bottom_max=0.18133
  bottom_min=0.17978
  zout_re_ohm=6.1906
  zout_im_ohm=7.2519
  swing_mv=13.264
  flat_pct=13.883
  crystal_ua=113.72
  delay_ns=0.025373 and 7 more
row driver_phase_margin
  met on the schematic: 68.9874 deg (at least 45) at ff_cold_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_high --out build/crossings/drv_loop.ss_cold_high` (exit 0)

```
drv_loop ss_cold_high: rest_xdrv_mv=185.91
  gain_vv=0.018039
  vbc=-1.0311e-09
  vbs=-1.9179e-09
  qbc=1.6446e-07
  qbs=3.1124e-07
  nbc=2.596e-13
  nbs=-1.2128e-13
  cbc=-3.1031e-13
  cbs=1.8123e-13
  vac=-7.6984e-10
  vas=-1.8563e-09
  iac=-7.0686e-12
  ias=-3.3871e-11
  high=0.18257
  low=0.16673
  ipeak=0.00014287
  t_fall=1.0849e-06
  t_rise=1.1159e-06
  t_next=1.1471e-06
  top_max=0.18226
  top_min=0.18029
  bottom_max=0.16866
  bottom_min=0.16696
  zout_re_ohm=3.2848
  zout_im_ohm=7.0263
  swing_mv=15.842
  flat_pct=12.453
  crystal_ua=142.87
  delay_ns=-0.070977 and 7 more
row driver_phase_margin
  met on the schematic: 67.3314 deg (at least 45) at ss_cold_high
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 0)

```
c0_loop ss_cold_typ_rc: worst_db=-14.674
  peak_db=-3.9963
row c0_loop
  met on the schematic: -14.6744 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-10.666
  peak_db=-5.0488
row c0_loop
  met on the schematic: -10.6665 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-14.835
  peak_db=-7.5545
row c0_loop
  met on the schematic: -14.8352 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 0)

```
c0_loop ff_wcs_rc: worst_db=-6.6118
  peak_db=1.5669
row c0_loop
  met on the schematic: -6.61185 dB (at most -6) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_high --out build/crossings/c0_loop.ff_wcs_high` (exit 1)

```
c0_loop ff_wcs_high: worst_db=-3.8352
  peak_db=3.5841
row c0_loop
  missed on the schematic: -3.83521 dB (at most -6) at ff_wcs_high
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_low --out build/crossings/c0_loop.tt_cold_low` (exit 0)

```
c0_loop tt_cold_low: worst_db=-10.294
  peak_db=-1.0181
row c0_loop
  met on the schematic: -10.2938 dB (at most -6) at tt_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner tt_cold_high --out build/crossings/c0_loop.tt_cold_high` (exit 0)

```
c0_loop tt_cold_high: worst_db=-8.4741
  peak_db=0.70985
row c0_loop
  met on the schematic: -8.47405 dB (at most -6) at tt_cold_high
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_cold_low --out build/crossings/c0_loop.ff_cold_low` (exit 0)

```
c0_loop ff_cold_low: worst_db=-9.2789
  peak_db=-0.34769
row c0_loop
  met on the schematic: -9.27888 dB (at most -6) at ff_cold_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_high --out build/crossings/c0_loop.ss_cold_high` (exit 0)

```
c0_loop ss_cold_high: worst_db=-7.874
  peak_db=1.4202
row c0_loop
  met on the schematic: -7.87401 dB (at most -6) at ss_cold_high
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 0)

```
kloop ss_cold_typ_rc: k=9.5216
  k_phase_deg=-10.937
  rtot_small_ohm=80.989
  limit_ua=96.825
  t90_ms=1.3738
row start_gain
  met on the schematic: 9.52157 (at least 5) at ss_cold_typ_rc
row start_time
  met on the schematic: 1.37382 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=4.9576
  k_phase_deg=-4.0324
  rtot_small_ohm=81.488
  limit_ua=98.718
  t90_ms=1.9093
row start_gain
  missed on the schematic: 4.95756 (at least 5) at ff_hot_low
row start_time
  met on the schematic: 1.90926 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 0)

```
kloop ss_bcs_rc: k=5.4273
  k_phase_deg=0.51039
  rtot_small_ohm=76.353
  limit_ua=102.94
  t90_ms=1.9243
row start_gain
  met on the schematic: 5.42733 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 1.92428 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=17.395
  k_phase_deg=-6.0456
  rtot_small_ohm=65.09
  limit_ua=125.91
  t90_ms=1.4541
row start_gain
  met on the schematic: 17.3953 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.45412 ms (at most 2.7) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_high --out build/crossings/kloop.ff_wcs_high` (exit 0)

```
kloop ff_wcs_high: k=20.604
  k_phase_deg=-4.7196
  rtot_small_ohm=59.627
  limit_ua=135.17
  t90_ms=1.5393
row start_gain
  met on the schematic: 20.6043 (at least 5) at ff_wcs_high
row start_time
  met on the schematic: 1.53932 ms (at most 2.7) at ff_wcs_high
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_low --out build/crossings/kloop.tt_cold_low` (exit 0)

```
kloop tt_cold_low: k=11.768
  k_phase_deg=-6.1243
  rtot_small_ohm=73.824
  limit_ua=102.27
  t90_ms=1.4067
row start_gain
  met on the schematic: 11.7684 (at least 5) at tt_cold_low
row start_time
  met on the schematic: 1.40666 ms (at most 2.7) at tt_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner tt_cold_high --out build/crossings/kloop.tt_cold_high` (exit 0)

```
kloop tt_cold_high: k=20.962
  k_phase_deg=-0.97252
  rtot_small_ohm=55.299
  limit_ua=135.21
  t90_ms=1.6549
row start_gain
  met on the schematic: 20.9617 (at least 5) at tt_cold_high
row start_time
  met on the schematic: 1.65487 ms (at most 2.7) at tt_cold_high
```

`signoff sim crossings/crossings.toml kloop --corner ff_cold_low --out build/crossings/kloop.ff_cold_low` (exit 0)

```
kloop ff_cold_low: k=13.608
  k_phase_deg=-3.5591
  rtot_small_ohm=64.606
  limit_ua=111.58
  t90_ms=1.5469
row start_gain
  met on the schematic: 13.6085 (at least 5) at ff_cold_low
row start_time
  met on the schematic: 1.54685 ms (at most 2.7) at ff_cold_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_cold_high --out build/crossings/kloop.ss_cold_high` (exit 0)

```
kloop ss_cold_high: k=22.487
  k_phase_deg=-1.2122
  rtot_small_ohm=58.507
  limit_ua=132.57
  t90_ms=1.5456
row start_gain
  met on the schematic: 22.4873 (at least 5) at ss_cold_high
row start_time
  met on the schematic: 1.54556 ms (at most 2.7) at ss_cold_high
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_high_bcs --out build/crossings/kloop.ff_hot_high_bcs` (exit 1)

```
kloop ff_hot_high_bcs: k=3.8935
  k_phase_deg=3.5098
  rtot_small_ohm=68.38
  limit_ua=108.55
  t90_ms=2.7546
row start_gain
  missed on the schematic: 3.89346 (at least 5) at ff_hot_high_bcs
row start_time
  missed on the schematic: 2.75462 ms (at most 2.7) at ff_hot_high_bcs
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low_bcs --out build/crossings/kloop.ff_hot_low_bcs` (exit 1)

```
kloop ff_hot_low_bcs: k=2.6613
  k_phase_deg=1.1913
  rtot_small_ohm=80.83
  limit_ua=88.036
  t90_ms=3.4033
row start_gain
  missed on the schematic: 2.6613 (at least 5) at ff_hot_low_bcs
row start_time
  missed on the schematic: 3.40328 ms (at most 2.7) at ff_hot_low_bcs
```

## overtone

`signoff sim crossings/crossings.toml overtone --corner ss_cold_typ_rc --out build/crossings/overtone.ss_cold_typ_rc` (exit 0)

```
overtone ss_cold_typ_rc: base_per_ms=20.586
  overtone_per_ms=2.0898
  mode_ratio_db=89.026
row overtone_race
  met on the schematic: 89.0261 dB (at least 20) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_hot_low --out build/crossings/overtone.ff_hot_low` (exit 0)

```
overtone ff_hot_low: base_per_ms=9.6219
  overtone_per_ms=1.3307
  mode_ratio_db=85.382
row overtone_race
  met on the schematic: 85.3818 dB (at least 20) at ff_hot_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_bcs_rc --out build/crossings/overtone.ss_bcs_rc` (exit 0)

```
overtone ss_bcs_rc: base_per_ms=9.8233
  overtone_per_ms=7.1876
  mode_ratio_db=26.585
row overtone_race
  met on the schematic: 26.5854 dB (at least 20) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_wcs_rc --out build/crossings/overtone.ff_wcs_rc` (exit 0)

```
overtone ff_wcs_rc: base_per_ms=29.995
  overtone_per_ms=3.6269
  mode_ratio_db=87.104
row overtone_race
  met on the schematic: 87.1037 dB (at least 20) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml overtone --corner ff_wcs_high --out build/crossings/overtone.ff_wcs_high` (exit 0)

```
overtone ff_wcs_high: base_per_ms=32.363
  overtone_per_ms=3.8983
  mode_ratio_db=87.149
row overtone_race
  met on the schematic: 87.1493 dB (at least 20) at ff_wcs_high
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_low --out build/crossings/overtone.tt_cold_low` (exit 0)

```
overtone tt_cold_low: base_per_ms=22.524
  overtone_per_ms=6.1058
  mode_ratio_db=72.224
row overtone_race
  met on the schematic: 72.2244 dB (at least 20) at tt_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner tt_cold_high --out build/crossings/overtone.tt_cold_high` (exit 0)

```
overtone tt_cold_high: base_per_ms=30.584
  overtone_per_ms=14.083
  mode_ratio_db=53.458
row overtone_race
  met on the schematic: 53.4584 dB (at least 20) at tt_cold_high
```

`signoff sim crossings/crossings.toml overtone --corner ff_cold_low --out build/crossings/overtone.ff_cold_low` (exit 0)

```
overtone ff_cold_low: base_per_ms=22.683
  overtone_per_ms=8.4427
  mode_ratio_db=62.205
row overtone_race
  met on the schematic: 62.2054 dB (at least 20) at ff_cold_low
```

`signoff sim crossings/crossings.toml overtone --corner ss_cold_high --out build/crossings/overtone.ss_cold_high` (exit 0)

```
overtone ss_cold_high: base_per_ms=34.674
  overtone_per_ms=15.706
  mode_ratio_db=54.203
row overtone_race
  met on the schematic: 54.2035 dB (at least 20) at ss_cold_high
```

## pulling

`signoff sim crossings/crossings.toml pulling --corner ff_hot_high_bcs --out build/crossings/pulling.ff_hot_high_bcs` (exit 0)

```
pulling ff_hot_high_bcs: phi_deg=6.8816
  rtot_ohm=74.673
  signed_ppm=2.6283
  pulling_ppm=2.6283
  amplitude_mv=99.062
  current_ua=116.35
  source_deg=-0.037386
  comparator_deg=29.877
  driver_deg=0.016689
  crystal_deg=-15.615
  tia_deg=-7.3598
  budget_sum_deg=6.8816
row pulling
  met on the schematic: 2.62826 ppm (at most 5) at ff_hot_high_bcs
```

`signoff sim crossings/crossings.toml pulling --corner ff_hot_low_bcs --out build/crossings/pulling.ff_hot_low_bcs` (exit 0)

```
pulling ff_hot_low_bcs: phi_deg=4.8969
  rtot_ohm=89.412
  signed_ppm=2.234
  pulling_ppm=2.234
  amplitude_mv=74.778
  current_ua=89.259
  source_deg=-0.037617
  comparator_deg=30.006
  driver_deg=-0.461
  crystal_deg=-16.272
  tia_deg=-8.3384
  budget_sum_deg=4.8969
row pulling
  met on the schematic: 2.23404 ppm (at most 5) at ff_hot_low_bcs
```

## steady

`signoff sim crossings/crossings.toml steady --corner ff_hot_high_bcs --out build/crossings/steady.ff_hot_high_bcs` (exit 0)

```
steady ff_hot_high_bcs: slope_middle_ua_per_us=-0.036214
  slope_low_ua_per_us=0.0872
  current_ua=109.41
  level_uw=0.03675
  duty_pct=48.138
  power_uw=795.57
  closed_ppm=3.5075
  headroom_v=0.59683
  asymmetry_pct=0.40111
  bottom_v=0.21772
  flat_pct=11.333
  drive_mv=10.884
  xsns_mv=11.774
steady ff_hot_high_bcs mismatch: slope_middle_ua_per_us=-0.058768..-0.024777(sigma 0.0107)
  slope_low_ua_per_us=0.074996..0.095561(sigma 0.00613)
  current_ua=99.202..115.11(sigma 5.11)
  level_uw=0.030212..0.040682(sigma 0.00338)
  duty_pct=47.392..49.173(sigma 0.638)
  power_uw=774.11..816.11(sigma 13.7)
  closed_ppm=2.6437..3.9109(sigma 0.396)
  headroom_v=0.57116..0.61447(sigma 0.0126)
  asymmetry_pct=0.28901..0.46137(sigma 0.0607)
  bottom_v=0.20697..0.22996(sigma 0.0069)
  flat_pct=8.358..13.231(sigma 1.8)
  drive_mv=10.076..11.286(sigma 0.377)
  xsns_mv=10.873..12.286(sigma 0.437)
row drive_level
  met on the schematic: 0.0367504 uW (at least 0.01
  at most 5) at ff_hot_high_bcs
row duty
  met on the schematic: 48.1375 % (at least 45
  at most 55) at ff_hot_high_bcs
row duty_mismatch
  met on the schematic: 47.3923 % (at least 45
  at most 55) at ff_hot_high_bcs sample 5; 10 values from 47.392 to 49.173
```

`signoff sim crossings/crossings.toml steady --corner ff_hot_low_bcs --out build/crossings/steady.ff_hot_low_bcs` (exit 0)

```
steady ff_hot_low_bcs: slope_middle_ua_per_us=-0.098863
  slope_low_ua_per_us=0.046548
  current_ua=82.371
  level_uw=0.02083
  duty_pct=47.693
  power_uw=569.26
  closed_ppm=3.1497
  headroom_v=0.39686
  asymmetry_pct=0.514
  bottom_v=0.23519
  flat_pct=8.0631
  drive_mv=9.8661
  xsns_mv=10.975
steady ff_hot_low_bcs mismatch: slope_middle_ua_per_us=-0.11977..-0.083334(sigma 0.0108)
  slope_low_ua_per_us=0.035721..0.056733(sigma 0.00644)
  current_ua=76.047..88.314(sigma 3.69)
  level_uw=0.017754..0.023944(sigma 0.00187)
  duty_pct=46.715..49.46(sigma 0.926)
  power_uw=555.04..584.72(sigma 9.68)
  closed_ppm=2.5137..3.6349(sigma 0.347)
  headroom_v=0.37167..0.41349(sigma 0.0121)
  asymmetry_pct=0.40859..0.58138(sigma 0.0544)
  bottom_v=0.2245..0.24407(sigma 0.00552)
  flat_pct=6.6255..9.4961(sigma 0.871)
  drive_mv=9.2128..10.183(sigma 0.321)
  xsns_mv=10.232..11.353(sigma 0.369)
row drive_level
  met on the schematic: 0.02083 uW (at least 0.01
  at most 5) at ff_hot_low_bcs
row duty
  met on the schematic: 47.6931 % (at least 45
  at most 55) at ff_hot_low_bcs
row duty_mismatch
  met on the schematic: 46.7149 % (at least 45
  at most 55) at ff_hot_low_bcs sample 5; 10 values from 46.715 to 49.46
```

## powerup

`signoff sim crossings/crossings.toml powerup --corner ff_wcs_rc --out build/crossings/powerup.ff_wcs_rc` (exit 0)

```
powerup ff_wcs_rc: settle_us=6.4902
  spurious_pct=0.43268
  growth_per_ms=31.648
row powerup_spurious
  met on the schematic: 0.432684 % (at most 10) at ff_wcs_rc
```

`signoff sim crossings/crossings.toml powerup --corner ff_wcs_high --out build/crossings/powerup.ff_wcs_high` (exit 0)

```
powerup ff_wcs_high: settle_us=6.4242
  spurious_pct=0.4173
  growth_per_ms=34.409
row powerup_spurious
  met on the schematic: 0.417297 % (at most 10) at ff_wcs_high
```
