drv_loop: driver loop gain, loaded output impedance, swing and delay at fs
.include ip/xo_drv.sp
.include ip/xo_bias.sp
.include ip/xo_tia.sp
.include benches/xtal.sp
.include benches/harness.sp
.include benches/probe.sp

.param tian_v=0 tian_i=0 qac=0 enable={vdd}
.param cmot=9.8201p c3mot=0.5f
.param period={1/16.06e6} edge=0.15n rest=20n

vsup vdd 0 {vdd}
ven enp 0 {enable}
ren enp en 1k

* comparator edges through its last stage
vqd qds 0 dc 0 ac {qac/2} pwl(0 {vdd/2} {rest} {vdd/2} {rest+edge} {vdd} {rest+period/2} {vdd}
+ {rest+period/2+edge} 0 {rest+period} 0 {rest+period+edge} {vdd}) r={rest+edge}
vqdb qdbs 0 dc 0 ac {-qac/2} pwl(0 {vdd/2} {rest} {vdd/2} {rest+edge} 0 {rest+period/2} 0
+ {rest+period/2+edge} {vdd} {rest+period} {vdd} {rest+period+edge} 0) r={rest+edge}

* driver with the xdrv loop opened
vdrv vdrv 0 {vdd}
xref vdd ibias ref_mirror
xbias vdd 0 ibias en ib_tia ib_drv ib_spare xo_bias
rqd qds qd 500
rqdb qdbs qdb 500
xd vdrv 0 en ib_drv qd qdb xdrv xsns_n fold sink_gate neut_fold neut_fold xo_drv_core
xp fold sink_gate loop_probe

* pad, crystal and tia, with the crystal and cn currents sensed apart
xcpad xdrv 0 cparasitic c=150f
xq xdrv xsns_x xtal lm=10u cm={cmot} c3={c3mot}
vcrystal xsns_x xsns 0
vneut xsns_n xsns 0
xtia vdd 0 en ib_tia xsns xsns vtia xo_tia

* second driver with the xneut loop opened
vdrv2 vdrv2 0 {vdd}
xref2 vdd ibias2 ref_mirror
xbias2 vdd 0 ibias2 en ib_tia2 ib_drv2 ib_spare2 xo_bias
rqd2 qds qd2 500
rqdb2 qdbs qdb2 500
xd2 vdrv2 0 en ib_drv2 qd2 qdb2 xdrv2 xsns2 fold2 fold2 neut_fold2 neut_gate2 xo_drv_core
xp2 neut_fold2 neut_gate2 loop_probe
xcpad2 xdrv2 0 cparasitic c=150f
xq2 xdrv2 xsns2 xtal lm=10u cm={cmot} c3={c3mot}
xtia2 vdd 0 en ib_tia2 xsns2 xsns2 vtia2 xo_tia

.control
set num_threads=1
let w = 2*pi*16.06e6
let period = 1/16.06e6
let t_end = 20e-9 + 19/16.06e6
let t_win = t_end - 8/16.06e6

* flat tops over the last period, from 3 ns after each input edge
let t_low = t_end - period + 3e-9
let t_mid = t_end - period/2
let t_high = t_mid + 3e-9

* rest
op
let idd_ua = -1e6*i(vdrv)
let rest_xdrv_mv = 1e3*v(xdrv)
echo "rest_xdrv_mv = $&rest_xdrv_mv"
echo "idd_ua = $&idd_ua"

* loop gain, tian's two runs on each loop
alterparam tian_v=1
reset
ac dec 40 1e5 1e10
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 1e5 1e10
wrdata drv_loop.txt ac1.v(sink_gate) ac1.i(v.xp.vtian) ac2.v(sink_gate) ac2.i(v.xp.vtian)

wrdata drv_neut.txt ac1.v(neut_gate2) ac1.i(v.xp2.vtian) ac2.v(neut_gate2) ac2.i(v.xp2.vtian)

* small-signal gain from the inputs at rest
alterparam tian_i=0
alterparam qac=1
reset
ac lin 1 16.06e6 16.06e6
let gain = v(xdrv)/(v(qd) - v(qdb))
let gain_vv = mag(gain)
echo "gain_vv = $&gain_vv"
alterparam qac=0

* motional branches open
alterparam cmot=1e-24
alterparam c3mot=1e-24
reset
tran 25p $&t_end 0 25p
let qdiff = v(qd) - v(qdb)
let vc = v(xdrv)*cos(w*time)
let vs = v(xdrv)*sin(w*time)
let qc = qdiff*cos(w*time)
let qs = qdiff*sin(w*time)
let nc = i(vneut)*cos(w*time)
let ns = i(vneut)*sin(w*time)
let cc = i(vcrystal)*cos(w*time)
let cs = i(vcrystal)*sin(w*time)
meas tran vbc integ vc from=$&t_win to=$&t_end
meas tran vbs integ vs from=$&t_win to=$&t_end
meas tran qbc integ qc from=$&t_win to=$&t_end
meas tran qbs integ qs from=$&t_win to=$&t_end
meas tran nbc integ nc from=$&t_win to=$&t_end
meas tran nbs integ ns from=$&t_win to=$&t_end
meas tran cbc integ cc from=$&t_win to=$&t_end
meas tran cbs integ cs from=$&t_win to=$&t_end
set vbc = $&vbc
set vbs = $&vbs
set qbc = $&qbc
set qbs = $&qbs
set nbc = $&nbc
set nbs = $&nbs
set cbc = $&cbc
set cbs = $&cbs

* crystal tuned to fs
alterparam cmot=9.8201p
alterparam c3mot=0.5f
reset
tran 25p $&t_end 0 25p
let vc = v(xdrv)*cos(w*time)
let vs = v(xdrv)*sin(w*time)
let ic = i(v.xq.vm)*cos(w*time)
let is = i(v.xq.vm)*sin(w*time)
meas tran vac integ vc from=$&t_win to=$&t_end
meas tran vas integ vs from=$&t_win to=$&t_end
meas tran iac integ ic from=$&t_win to=$&t_end
meas tran ias integ is from=$&t_win to=$&t_end
meas tran high max v(xdrv) from=$&t_win to=$&t_end
meas tran low min v(xdrv) from=$&t_win to=$&t_end
meas tran ipeak max i(v.xq.vm) from=$&t_win to=$&t_end
meas tran irun avg i(vdrv) from=$&t_win to=$&t_end
meas tran top_max max v(xdrv) from=$&t_high to=$&t_end
meas tran top_min min v(xdrv) from=$&t_high to=$&t_end
meas tran bottom_max max v(xdrv) from=$&t_low to=$&t_mid
meas tran bottom_min min v(xdrv) from=$&t_low to=$&t_mid
wrdata drv_tran.txt v(xdrv) v(xd.xneut) v(qd) v(qdb)

* output impedance, (vb - va)/ia, phasors as c - js
let va = vac - j(vas)
let vb = $vbc - j($vbs)
let ia = iac - j(ias)
let zout = (vb - va)/ia
let zout_re_ohm = real(zout)
let zout_im_ohm = imag(zout)

* delay from the input crossing to the xdrv fundamental, motional branches open
let qb = $qbc - j($qbs)
let lag = ph(qb) + pi - ph(vb)
let lag = lag - 2*pi*floor((lag + pi)/(2*pi))
let delay_ns = 1e9*lag/w

* cn current against the c0 current
let ineut = $nbc - j($nbs)
let icrystal = $cbc - j($cbs)
let ratio = -ineut/icrystal
let neut_ratio = real(ratio)
let neut_skew_deg = 180/pi*ph(ratio)

let swing_mv = 1e3*(high - low)
let flat_top = top_max - top_min
let flat_bottom = bottom_max - bottom_min
let flat_pct = 50*(flat_top + flat_bottom + abs(flat_top - flat_bottom))/(high - low)
let crystal_ua = 1e6*ipeak
let idd_run_ua = -1e6*irun
echo "zout_re_ohm = $&zout_re_ohm"
echo "zout_im_ohm = $&zout_im_ohm"
echo "swing_mv = $&swing_mv"
echo "flat_pct = $&flat_pct"
echo "crystal_ua = $&crystal_ua"
echo "delay_ns = $&delay_ns"
echo "neut_ratio = $&neut_ratio"
echo "neut_skew_deg = $&neut_skew_deg"
echo "idd_run_ua = $&idd_run_ua"

* powered down
alterparam enable=0
reset
op
let off_ua = -1e6*i(vdrv)
let off_xdrv_mv = 1e3*v(xdrv)
echo "off_ua = $&off_ua"
echo "off_xdrv_mv = $&off_xdrv_mv"
.endc
.end
