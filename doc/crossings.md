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
  vout_dc=0.4825
  supply_ua=501.74
  rin_ohm=94.085
  xin_ohm=-1.7135
  zt_ohm=876.96
  z_t_deg=-5.0934
  phase_margin_deg=58.21
  unity_mhz=151.36
row tia_phase_margin
  met on the schematic: 58.2099 deg (at least 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low --out build/crossings/tia_loop.ff_hot_low` (exit 0)

```
tia_loop ff_hot_low: vin_dc=0.32447
  vout_dc=0.31055
  supply_ua=655.52
  rin_ohm=61.732
  xin_ohm=22.375
  zt_ohm=929.52
  z_t_deg=-6.6378
  phase_margin_deg=58.301
  unity_mhz=158.49
row tia_phase_margin
  met on the schematic: 58.301 deg (at least 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_bcs_rc --out build/crossings/tia_loop.ss_bcs_rc` (exit 0)

```
tia_loop ss_bcs_rc: vin_dc=0.45266
  vout_dc=0.44409
  supply_ua=609.98
  rin_ohm=62.926
  xin_ohm=21.337
  zt_ohm=823.2
  z_t_deg=-6.1799
  phase_margin_deg=58.234
  unity_mhz=165.96
row tia_phase_margin
  met on the schematic: 58.2342 deg (at least 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_wcs_rc --out build/crossings/tia_loop.ff_wcs_rc` (exit 0)

```
tia_loop ff_wcs_rc: vin_dc=0.37748
  vout_dc=0.36012
  supply_ua=697.99
  rin_ohm=47.948
  xin_ohm=16.756
  zt_ohm=1030.2
  z_t_deg=-5.9011
  phase_margin_deg=58.658
  unity_mhz=181.97
row tia_phase_margin
  met on the schematic: 58.6576 deg (at least 55) at ff_wcs_rc
```

## comp_tran

`signoff sim crossings/crossings.toml comp_tran --corner ss_cold_typ_rc --out build/crossings/comp_tran.ss_cold_typ_rc` (exit 0)

```
comp_tran ss_cold_typ_rc: idd_ua=132.15
  rest_qd_v=0.068668
  rest_qdb_v=0.068668
  rest_q_v=0.00010886
  gain_vv=6492.8
  lead_deg=19.141
  pre_vv=29.021
  pre_deg=37.057
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1163e-06..1.1171e-06
  tqf=1.0851e-06..1.0859e-06
  qdhi=1.088..1.1001
  qdlo=-0.020957..-0.0081186
  qr1=1.1785e-06..1.1793e-06
  qr2=1.1787e-06..1.1795e-06
  qf1=1.1472e-06..1.148e-06
  qf2=1.1475e-06..1.1482e-06
  br1=1.1473e-06..1.1481e-06
  br2=1.1476e-06..1.1482e-06
  bf1=1.1784e-06..1.1793e-06
  bf2=1.1787e-06..1.1794e-06
  cr1=1.1479e-06..1.1485e-06
  cr5=1.397e-06..1.3976e-06
  clkhi=0.53878..0.54151
  supply=1.08
  icomp=-0.00010938..-0.00010704
  delay_ns=-3.6845
  skew_ns=0.127
  edge_ns=0.146 and 14 more
row comp_duty
  met on the schematic: 50.14 % (at least 45
  at most 55) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_hot_low --out build/crossings/comp_tran.ff_hot_low` (exit 0)

```
comp_tran ff_hot_low: idd_ua=178.25
  rest_qd_v=0.0024588
  rest_qdb_v=0.0024588
  rest_q_v=0.001281
  gain_vv=23.458
  lead_deg=16.617
  pre_vv=18.566
  pre_deg=33.046
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.116e-06..1.1165e-06
  tqf=1.0848e-06..1.0852e-06
  qdhi=1.0514..1.0654
  qdlo=-0.0019475..-0.00061798
  qr1=1.1781e-06..1.1789e-06
  qr2=1.1785e-06..1.179e-06
  qf1=1.1391e-06..1.1444e-06
  qf2=1.1472e-06..1.1472e-06
  br1=1.147e-06..1.1476e-06
  br2=1.1474e-06..1.1478e-06
  bf1=1.1697e-06..1.1747e-06
  bf2=1.1783e-06..1.1785e-06
  cr1=1.1472e-06..1.1478e-06
  cr5=1.3963e-06..1.3969e-06
  clkhi=0.53751..0.55132
  supply=1.08
  icomp=-0.00039126..-0.000339
  delay_ns=-4.335
  skew_ns=0.136
  edge_ns=3.843 and 14 more
row comp_duty
  met on the schematic: 49.7697 % (at least 45
  at most 55) at ff_hot_low
```

`signoff sim crossings/crossings.toml comp_tran --corner ss_bcs_rc --out build/crossings/comp_tran.ss_bcs_rc` (exit 0)

```
comp_tran ss_bcs_rc: idd_ua=181.7
  rest_qd_v=0.0079926
  rest_qdb_v=0.0079926
  rest_q_v=2.4767e-06
  gain_vv=130.46
  lead_deg=16.68
  pre_vv=18.305
  pre_deg=34.252
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1154e-06..1.1164e-06
  tqf=1.0843e-06..1.0851e-06
  qdhi=1.2..1.2001
  qdlo=-0.0038563..-0.001131
  qr1=1.1775e-06..1.1787e-06
  qr2=1.1779e-06..1.1789e-06
  qf1=1.1462e-06..1.1471e-06
  qf2=1.1467e-06..1.1473e-06
  br1=1.1464e-06..1.1474e-06
  br2=1.1468e-06..1.1476e-06
  bf1=1.1773e-06..1.1784e-06
  bf2=1.1778e-06..1.1786e-06
  cr1=1.1471e-06..1.1478e-06
  cr5=1.3962e-06..1.3969e-06
  clkhi=0.59762..0.5996
  supply=1.2
  icomp=-0.000134..-0.00013178
  delay_ns=-4.447
  skew_ns=0.146
  edge_ns=0.192 and 14 more
row comp_duty
  met on the schematic: 49.8018 % (at least 45
  at most 55) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml comp_tran --corner ff_wcs_rc --out build/crossings/comp_tran.ff_wcs_rc` (exit 0)

```
comp_tran ff_wcs_rc: idd_ua=193.45
  rest_qd_v=0.0025066
  rest_qdb_v=0.0025066
  rest_q_v=0.00016115
  gain_vv=85.51
  lead_deg=19.188
  pre_vv=33.906
  pre_deg=36.262
  t0=1.1208e-06
  t1=1.0896e-06
  tqr=1.1157e-06..1.1165e-06
  tqf=1.0846e-06..1.0852e-06
  qdhi=1.1924..1.1957
  qdlo=-0.0041126..-0.0016885
  qr1=1.1781e-06..1.1788e-06
  qr2=1.1783e-06..1.1789e-06
  qf1=1.1461e-06..1.147e-06
  qf2=1.1464e-06..1.1471e-06
  br1=1.147e-06..1.1476e-06
  br2=1.1472e-06..1.1477e-06
  bf1=1.1773e-06..1.1782e-06
  bf2=1.1776e-06..1.1783e-06
  cr1=1.1472e-06..1.1477e-06
  cr5=1.3962e-06..1.3968e-06
  clkhi=0.59269..0.59424
  supply=1.2
  icomp=-0.00026381..-0.00023452
  delay_ns=-4.355
  skew_ns=0.098
  edge_ns=0.136 and 14 more
row comp_duty
  met on the schematic: 49.5202 % (at least 45
  at most 55) at ff_wcs_rc
```

## drv_loop

`signoff sim crossings/crossings.toml drv_loop --corner ss_cold_typ_rc --out build/crossings/drv_loop.ss_cold_typ_rc` (exit 0)

```
drv_loop ss_cold_typ_rc: rest_xdrv_mv=105.03
  idd_ua=96.196
  gain_vv=0.018526
  vbc=1.9944e-09
  vbs=1.0361e-09
  qbc=-3.0734e-07
  qbs=-1.511e-07
  nbc=-1.6261e-13
  nbs=2.799e-13
  cbc=1.7354e-13
  cbs=-3.3208e-13
  vac=1.7455e-09
  vas=1.0924e-09
  iac=1.8817e-11
  ias=1.9784e-11
  high=0.10206
  low=0.086023
  ipeak=0.00010985
  irun=-0.00010596
  top_max=0.10206
  top_min=0.099852
  bottom_max=0.087777
  bottom_min=0.08607
  zout_re_ohm=4.7863
  zout_im_ohm=8.0257
  swing_mv=16.035
  flat_pct=13.754
  crystal_ua=109.86
  delay_ns=0.21997
  neut_ratio=0.86308 and 6 more
row driver_phase_margin
  met on the schematic: 68.2433 deg (at least 45) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_hot_low --out build/crossings/drv_loop.ff_hot_low` (exit 0)

```
drv_loop ff_hot_low: rest_xdrv_mv=242.06
  idd_ua=127.64
  gain_vv=0.01091
  vbc=1.7217e-09
  vbs=1.0479e-09
  qbc=-3.0734e-07
  qbs=-1.5109e-07
  nbc=-1.5979e-13
  nbs=2.484e-13
  cbc=1.7536e-13
  cbs=-2.8656e-13
  vac=1.2804e-09
  vas=7.0876e-10
  iac=1.4171e-11
  ias=1.454e-11
  high=0.24297
  low=0.23087
  ipeak=8.1522e-05
  irun=-0.00013121
  top_max=0.24288
  top_min=0.24026
  bottom_max=0.23224
  bottom_min=0.23087
  zout_re_ohm=27.129
  zout_im_ohm=3.9068
  swing_mv=12.098
  flat_pct=21.661
  crystal_ua=81.522
  delay_ns=0.89001
  neut_ratio=0.87893 and 6 more
row driver_phase_margin
  met on the schematic: 82.8733 deg (at least 45) at ff_hot_low
```

`signoff sim crossings/crossings.toml drv_loop --corner ss_bcs_rc --out build/crossings/drv_loop.ss_bcs_rc` (exit 0)

```
drv_loop ss_bcs_rc: rest_xdrv_mv=165.21
  idd_ua=113.3
  gain_vv=0.014417
  vbc=1.7498e-09
  vbs=9.0771e-10
  qbc=-3.4152e-07
  qbs=-1.6782e-07
  nbc=-1.3253e-13
  nbs=2.2526e-13
  cbc=1.5245e-13
  cbs=-2.9136e-13
  vac=1.5129e-09
  vas=9.1993e-10
  iac=1.6855e-11
  ias=1.7273e-11
  high=0.16349
  low=0.149
  ipeak=9.7193e-05
  irun=-0.00011879
  top_max=0.16349
  top_min=0.16119
  bottom_max=0.15078
  bottom_min=0.14902
  zout_re_ohm=6.4938
  zout_im_ohm=7.3793
  swing_mv=14.486
  flat_pct=15.884
  crystal_ua=97.193
  delay_ns=0.21602
  neut_ratio=0.79383 and 6 more
row driver_phase_margin
  met on the schematic: 66.1936 deg (at least 45) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml drv_loop --corner ff_wcs_rc --out build/crossings/drv_loop.ff_wcs_rc` (exit 0)

```
drv_loop ff_wcs_rc: rest_xdrv_mv=267.9
  idd_ua=137.1
  gain_vv=0.01596
  vbc=2.249e-09
  vbs=1.2966e-09
  qbc=-3.4146e-07
  qbs=-1.6795e-07
  nbc=-2.0771e-13
  nbs=3.3765e-13
  cbc=2.1656e-13
  cbs=-3.7443e-13
  vac=1.7047e-09
  vas=9.5875e-10
  iac=2.4188e-11
  ias=2.3554e-11
  high=0.26863
  low=0.25238
  ipeak=0.00013687
  irun=-0.00014592
  top_max=0.26827
  top_min=0.26442
  bottom_max=0.25375
  bottom_min=0.25244
  zout_re_ohm=18.531
  zout_im_ohm=4.0779
  swing_mv=16.251
  flat_pct=23.677
  crystal_ua=136.87
  delay_ns=0.65263
  neut_ratio=0.91613 and 6 more
row driver_phase_margin
  met on the schematic: 81.452 deg (at least 45) at ff_wcs_rc
```

## c0_loop

`signoff sim crossings/crossings.toml c0_loop --corner ss_cold_typ_rc --out build/crossings/c0_loop.ss_cold_typ_rc` (exit 1)

```
c0_loop ss_cold_typ_rc: worst_db=18.31
  peak_db=23.868
row c0_loop
  missed on the schematic: 18.3096 dB (at most -6) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_hot_low --out build/crossings/c0_loop.ff_hot_low` (exit 0)

```
c0_loop ff_hot_low: worst_db=-32.597
  peak_db=-23.201
row c0_loop
  met on the schematic: -32.5971 dB (at most -6) at ff_hot_low
```

`signoff sim crossings/crossings.toml c0_loop --corner ss_bcs_rc --out build/crossings/c0_loop.ss_bcs_rc` (exit 0)

```
c0_loop ss_bcs_rc: worst_db=-7.3138
  peak_db=-2.2005
row c0_loop
  met on the schematic: -7.31384 dB (at most -6) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml c0_loop --corner ff_wcs_rc --out build/crossings/c0_loop.ff_wcs_rc` (exit 0)

```
c0_loop ff_wcs_rc: worst_db=-15.279
  peak_db=-9.0237
row c0_loop
  met on the schematic: -15.279 dB (at most -6) at ff_wcs_rc
```

## kloop

`signoff sim crossings/crossings.toml kloop --corner ss_cold_typ_rc --out build/crossings/kloop.ss_cold_typ_rc` (exit 1)

```
kloop ss_cold_typ_rc: k=1429.3
  k_phase_deg=-36.145
  rtot_small_ohm=0.6123
  limit_ua=145.37
  t90_ms=127.92
row start_gain
  met on the schematic: 1429.35 (at least 5) at ss_cold_typ_rc
row start_time
  missed on the schematic: 127.924 ms (at most 2.7) at ss_cold_typ_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_hot_low --out build/crossings/kloop.ff_hot_low` (exit 1)

```
kloop ff_hot_low: k=3.2849
  k_phase_deg=1.2501
  rtot_small_ohm=92.478
  limit_ua=82.672
  t90_ms=2.3423
row start_gain
  missed on the schematic: 3.28486 (at least 5) at ff_hot_low
row start_time
  met on the schematic: 2.34226 ms (at most 2.7) at ff_hot_low
```

`signoff sim crossings/crossings.toml kloop --corner ss_bcs_rc --out build/crossings/kloop.ss_bcs_rc` (exit 0)

```
kloop ss_bcs_rc: k=21.253
  k_phase_deg=8.3708
  rtot_small_ohm=71.793
  limit_ua=109.69
  t90_ms=1.2668
row start_gain
  met on the schematic: 21.2531 (at least 5) at ss_bcs_rc
row start_time
  met on the schematic: 1.26681 ms (at most 2.7) at ss_bcs_rc
```

`signoff sim crossings/crossings.toml kloop --corner ff_wcs_rc --out build/crossings/kloop.ff_wcs_rc` (exit 0)

```
kloop ff_wcs_rc: k=24.463
  k_phase_deg=-9.0093
  rtot_small_ohm=67.728
  limit_ua=141.05
  t90_ms=1.3195
row start_gain
  met on the schematic: 24.4632 (at least 5) at ff_wcs_rc
row start_time
  met on the schematic: 1.31947 ms (at most 2.7) at ff_wcs_rc
```
