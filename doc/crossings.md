# Crossings

Written by `make crossings` (tools/crossings.sh) on 2026-12-26. Each block's shortest bench ran once at each
crossing of crossings/crossings.toml, by the command shown, with the TIA as its extracted layout and the other blocks as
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
  rin_ohm=65.876
  xin_ohm=21.838
  zt_ohm=901.36
  z_t_deg=-6.6713
  phase_margin_deg=57.362
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 57.3624 deg (at least 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low --out build/crossings/tia_loop.ff_hot_low` (exit 0)

```
tia_loop ff_hot_low: vin_dc=0.32448
  vout_dc=0.31056
  supply_ua=598.93
  rin_ohm=61.689
  xin_ohm=22.449
  zt_ohm=928.95
  z_t_deg=-6.5427
  phase_margin_deg=56.68
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 56.6801 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45268
  vout_dc=0.44411
  supply_ua=543.17
  rin_ohm=62.748
  xin_ohm=20.893
  zt_ohm=822.96
  z_t_deg=-6.0668
  phase_margin_deg=56.613
  unity_mhz=165.96
row tia_phase_margin
  met on the schematic: 56.6134 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.3775
  vout_dc=0.36013
  supply_ua=630.64
  rin_ohm=48.1
  xin_ohm=16.48
  zt_ohm=1029.4
  z_t_deg=-5.799
  phase_margin_deg=56.736
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 56.7363 deg (at least 55) at ff_wcs_rc
```

## comp_tran

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_typ_rc --out build/crossings/comp_tran.ss_cold_typ_rc` (exit 0)

```
comp_tran ss_cold_typ_rc: idd_ua=96.836
  rest_qd_v=0.57548
  rest_qdb_v=0.57548
  rest_q_v=0.57654
  gain_vv=55.997
  lead_deg=36.551
  pre_vv=10.383
  pre_deg=30.69
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1168e-06..1.1181e-06
  tqf=1.0856e-06..1.0869e-06
  qdhi=1.0668..1.0725
  qdlo=0.099574..0.1186
  qr1=1.1705e-06..1.1776e-06
  qr2=1.1816e-06..1.1836e-06
  qf1=1.1429e-06..1.1473e-06
  qf2=1.1505e-06..1.1527e-06
  br1=1.1393e-06..1.1464e-06
  br2=1.1504e-06..1.1524e-06
  bf1=1.174e-06..1.1786e-06
  bf2=1.1818e-06..1.1839e-06
  cr1=1.1502e-06..1.1504e-06
  cr5=1.3993e-06..1.3994e-06
  clkhi=0.54243..0.54348
  supply=1.08
  icomp=-9.9551e-05..-9.7397e-05
  delay_ns=-2.693
  skew_ns=0.148
  edge_ns=4.044 and 14 more
row comp_duty
  met on the schematic: 50.2247 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=121.08
  rest_qd_v=0.81474
  rest_qdb_v=0.81474
  rest_q_v=0.8238
  gain_vv=25.209
  lead_deg=31.648
  pre_vv=7.2745
  pre_deg=27.374
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1158e-06..1.1171e-06
  tqf=1.0845e-06..1.0858e-06
  qdhi=1.0597..1.0746
  qdlo=0.4448..0.53668
  qr1=1.168e-06..1.1706e-06
  qr2=1.1811e-06..1.1833e-06
  qf1=1.1411e-06..1.1461e-06
  qf2=1.1498e-06..1.1535e-06
  br1=1.1367e-06..1.1393e-06
  br2=1.1498e-06..1.1522e-06
  bf1=1.1721e-06..1.1773e-06
  bf2=1.181e-06..1.1846e-06
  cr1=1.1495e-06..1.1506e-06
  cr5=1.3985e-06..1.3996e-06
  clkhi=0.49159..0.53315
  supply=1.08
  icomp=-0.000121..-0.00012094
  delay_ns=-3.7585
  skew_ns=0.153
  edge_ns=10.494 and 14 more
row comp_duty
  met on the schematic: 49.3655 % (at least 45
  at most 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_bcs_rc --out build/crossings/comp_tran.ss_bcs_rc` (exit 0)

```
comp_tran ss_bcs_rc: idd_ua=114.15
  rest_qd_v=0.72702
  rest_qdb_v=0.72702
  rest_q_v=0.72871
  gain_vv=28.497
  lead_deg=32.877
  pre_vv=6.9592
  pre_deg=29.045
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1149e-06..1.1166e-06
  tqf=1.0837e-06..1.0853e-06
  qdhi=1.1508..1.1873
  qdlo=0.26161..0.41675
  qr1=1.1628e-06..1.166e-06
  qr2=1.1815e-06..1.1862e-06
  qf1=1.1382e-06..1.1454e-06
  qf2=1.1496e-06..1.1517e-06
  br1=1.1316e-06..1.1348e-06
  br2=1.1502e-06..1.1551e-06
  bf1=1.169e-06..1.1766e-06
  bf2=1.1809e-06..1.1828e-06
  cr1=1.149e-06..1.149e-06
  cr5=1.398e-06..1.3981e-06
  clkhi=0.58184..0.59777
  supply=1.2
  icomp=-0.00011388..-0.00011336
  delay_ns=-4.2275
  skew_ns=0.189
  edge_ns=18.757 and 14 more
row comp_duty
  met on the schematic: 49.8144 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=125.47
  rest_qd_v=0.87563
  rest_qdb_v=0.87563
  rest_q_v=0.89435
  gain_vv=60.148
  lead_deg=35.809
  pre_vv=12.04
  pre_deg=29.716
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1162e-06..1.1172e-06
  tqf=1.085e-06..1.086e-06
  qdhi=1.194..1.197
  qdlo=0.41481..0.48055
  qr1=1.1735e-06..1.1781e-06
  qr2=1.1808e-06..1.1815e-06
  qf1=1.143e-06..1.1466e-06
  qf2=1.1489e-06..1.1507e-06
  br1=1.1423e-06..1.1469e-06
  br2=1.1496e-06..1.1504e-06
  bf1=1.1741e-06..1.1778e-06
  bf2=1.1802e-06..1.1819e-06
  cr1=1.1488e-06..1.149e-06
  cr5=1.3978e-06..1.398e-06
  clkhi=0.58344..0.60787
  supply=1.2
  icomp=-0.00012535..-0.0001251
  delay_ns=-3.5755
  skew_ns=0.117
  edge_ns=2.707 and 14 more
row comp_duty
  met on the schematic: 50.6562 % (at least 45
  at most 55) at ff_wcs_rc
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=104.84
  gain_vv=0.01849
  vbc=-6.5735e-10
  vbs=-2.1254e-09
  qbc=9.8636e-08
  qbs=2.7807e-07
  nbc=2.815e-13
  nbs=-7.4423e-14
  cbc=-3.5487e-13
  cbs=1.0836e-13
  vac=-4.4657e-10
  vas=-1.9871e-09
  iac=1.0366e-12
  ias=-2.6917e-11
  high=0.10444
  low=0.088695
  ipeak=0.00010836
  t_fall=1.0866e-06
  t_rise=1.1178e-06
  t_next=1.1488e-06
  top_max=0.10442
  top_min=0.1023
  bottom_max=0.090336
  bottom_min=0.088767
  zout_re_ohm=4.8314
  zout_im_ohm=8.0169
  swing_mv=15.744
  flat_pct=13.453
  crystal_ua=108.36
  delay_ns=0.40556 and 7 more
row driver_phase_margin
  met on the schematic: 68.4207 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=241.83
  gain_vv=0.010907
  vbc=-6.7715e-10
  vbs=-1.6508e-09
  qbc=8.2453e-08
  qbs=1.6096e-07
  nbc=2.2233e-13
  nbs=-8.6632e-14
  cbc=-2.7566e-13
  cbs=1.1204e-13
  vac=-5.3841e-10
  vas=-1.1784e-09
  iac=-2.3108e-12
  ias=-1.7757e-11
  high=0.24526
  low=0.23462
  ipeak=7.1949e-05
  t_fall=1.0855e-06
  t_rise=1.1167e-06
  t_next=1.1477e-06
  top_max=0.24525
  top_min=0.24294
  bottom_max=0.2357
  bottom_min=0.23462
  zout_re_ohm=27.161
  zout_im_ohm=4.2787
  swing_mv=10.639
  flat_pct=21.729
  crystal_ua=71.949
  delay_ns=0.83386 and 7 more
row driver_phase_margin
  met on the schematic: 82.8389 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=164.96
  gain_vv=0.014377
  vbc=-9.2744e-10
  vbs=-1.6593e-09
  qbc=1.3525e-07
  qbs=2.1248e-07
  nbc=2.0518e-13
  nbs=-1.0264e-13
  cbc=-2.7759e-13
  cbs=1.5351e-13
  vac=-7.3174e-10
  vas=-1.5411e-09
  iac=-4.2249e-12
  ias=-2.2786e-11
  high=0.16704
  low=0.15426
  ipeak=9.3386e-05
  t_fall=1.0848e-06
  t_rise=1.1161e-06
  t_next=1.1471e-06
  top_max=0.16704
  top_min=0.16534
  bottom_max=0.15513
  bottom_min=0.15426
  zout_re_ohm=6.5529
  zout_im_ohm=7.3738
  swing_mv=12.783
  flat_pct=13.305
  crystal_ua=93.386
  delay_ns=0.56651 and 7 more
row driver_phase_margin
  met on the schematic: 66.3201 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=267.6
  gain_vv=0.015933
  vbc=-8.6688e-10
  vbs=-2.3449e-09
  qbc=9.7023e-08
  qbs=2.1333e-07
  nbc=3.2889e-13
  nbs=-1.1343e-13
  cbc=-3.9117e-13
  cbs=1.4366e-13
  vac=-6.7307e-10
  vas=-1.7489e-09
  iac=-3.2004e-12
  ias=-3.2071e-11
  high=0.27113
  low=0.25633
  ipeak=0.00013074
  t_fall=1.0857e-06
  t_rise=1.1169e-06
  t_next=1.1479e-06
  top_max=0.27113
  top_min=0.26773
  bottom_max=0.25747
  bottom_min=0.25633
  zout_re_ohm=18.995
  zout_im_ohm=4.1477
  swing_mv=14.808
  flat_pct=22.946
  crystal_ua=130.74
  delay_ns=0.72083 and 7 more
row driver_phase_margin
  met on the schematic: 81.5426 deg (at least 45) at ff_wcs_rc
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 0)

```
c0_loop ss_cold_typ_rc: worst_db=-14.64
  peak_db=-9.9636
row c0_loop
  met on the schematic: -14.6403 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-26.501
  peak_db=-23.155
row c0_loop
  met on the schematic: -26.5008 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-17.065
  peak_db=-14.524
row c0_loop
  met on the schematic: -17.0647 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 0)

```
c0_loop ff_wcs_rc: worst_db=-17.586
  peak_db=-12.453
row c0_loop
  met on the schematic: -17.5864 dB (at most -6) at ff_wcs_rc
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 0)

```
kloop ss_cold_typ_rc: k=12.175
  k_phase_deg=-6.0781
  rtot_small_ohm=75.014
  limit_ua=111.05
  t90_ms=1.3738
row start_gain
  met on the schematic: 12.1753 (at least 5) at ss_cold_typ_rc
row start_time
  met on the schematic: 1.37382 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=3.5095
  k_phase_deg=1.2451
  rtot_small_ohm=92.163
  limit_ua=74.248
  t90_ms=2.1886
row start_gain
  missed on the schematic: 3.50946 (at least 5) at ff_hot_low
row start_time
  met on the schematic: 2.18858 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 1)

```
kloop ss_bcs_rc: k=4.6221
  k_phase_deg=6.6482
  rtot_small_ohm=74.649
  limit_ua=92.253
  t90_ms=2.1815
row start_gain
  missed on the schematic: 4.62208 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 2.18151 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=17
  k_phase_deg=-3.7464
  rtot_small_ohm=67.365
  limit_ua=127.22
  t90_ms=1.4121
row start_gain
  met on the schematic: 17 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.4121 ms (at most 2.7) at ff_wcs_rc
```
