drv_loop: driver loop gains, loaded output impedance, swing and delay at fs, core opened at vtia
.include benches/xtal.sp
.include benches/harness.sp
.include benches/probe.sp
.include ip/figxtal.sp


.param drv_v=0 drv_i=0 neut_v=0 neut_i=0 acs=0 enable={vdd}
.param amp=0.1 cmot=9.8201p c3mot=0.5f

* loop_probe takes tian_v and tian_i from the enclosing scope, so each probe
* below drives only in the runs that set its own pair
.subckt output_probe out back params: tian_v=0 tian_i=0
xp out back loop_probe
.ends output_probe

xh vdd ibias clk core_harness
ven enp 0 {enable}
ren enp en 1k

* comparator driven through the tia's output resistance, replica comparator on vtia
xc vdd 0 ibias en xdrv xsns clk xsns vtia vcmp qd qdb qd qdb fold sink_gate neut_fold neut_gate
+ figxtal_core
vsrc src 0 dc 0.4 ac {acs} sin(0.4 {amp} 16.0606meg)
rsrc src vcmp 100
xrref vdd ibrep ref_mirror
xrep vdd 0 en ibrep vtia qrep qdrep qdbrep xo_comp

* one probe on each output loop
xpd fold sink_gate output_probe tian_v={drv_v} tian_i={drv_i}
xpn neut_fold neut_gate output_probe tian_v={neut_v} tian_i={neut_i}

* crystal tuned to fs, sensed where it enters the xsns pad
xq xdrv xsns_pin xtal lm=10u cm={cmot} c3={c3mot}
vcrystal xsns_pin xsns 0

.control
set num_threads=1
let w = 2*pi*16.0606e6
let period = 1/16.0606e6
let t_end = 19*period
let t_win = t_end - 8*period
let t_edges = t_end - 2.1*period

* rest
op
let rest_xdrv_mv = 1e3*v(xdrv)
echo "rest_xdrv_mv = $&rest_xdrv_mv"

* xdrv loop, tian's two runs
alterparam drv_v=1
reset
ac dec 40 1e5 1e10
alterparam drv_v=0
alterparam drv_i=1
reset
ac dec 40 1e5 1e10
wrdata drv_loop.txt ac1.v(sink_gate) ac1.i(v.xpd.xp.vtian) ac2.v(sink_gate) ac2.i(v.xpd.xp.vtian)

* xneut loop
alterparam drv_i=0
alterparam neut_v=1
reset
ac dec 40 1e5 1e10
alterparam neut_v=0
alterparam neut_i=1
reset
ac dec 40 1e5 1e10
wrdata drv_neut.txt ac3.v(neut_gate) ac3.i(v.xpn.xp.vtian) ac4.v(neut_gate) ac4.i(v.xpn.xp.vtian)

* small-signal gain from the driver inputs at rest
alterparam neut_i=0
alterparam acs=1
reset
ac lin 1 16.0606meg 16.0606meg
let gain = v(xdrv)/(v(qd) - v(qdb))
let gain_vv = mag(gain)
echo "gain_vv = $&gain_vv"
alterparam acs=0

* motional branches open
alterparam cmot=1e-24
alterparam c3mot=1e-24
reset
save v(xdrv) v(qd) v(qdb) i(vcrystal) v(xsns) v(xc.xdrv.xcn.1) v(xc.xdrv.xneut)
tran 50p $&t_end 0 50p
let qdiff = v(qd) - v(qdb)
* cn current read across the 55 mohm that the kit's mim model puts in series
* with its plate, since the core keeps cn inside the driver
let icn = (v(xc.xdrv.xcn.1) - v(xsns))/0.055
let vc = v(xdrv)*cos(w*time)
let vs = v(xdrv)*sin(w*time)
let qc = qdiff*cos(w*time)
let qs = qdiff*sin(w*time)
let nc = icn*cos(w*time)
let ns = icn*sin(w*time)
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
save v(xdrv) v(qd) v(qdb) i(v.xq.vm) v(xc.xdrv.xneut)
tran 50p $&t_end 0 50p
let qdiff = v(qd) - v(qdb)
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
wrdata drv_tran.txt v(xdrv) v(xc.xdrv.xneut) v(qd) v(qdb)

* flat top and bottom of xdrv, from 3 ns after each input crossing to 3 ns
* before the next, because the comparator's edges take about 4 ns
meas tran t_fall when qdiff=0 fall=1 td=$&t_edges
meas tran t_rise when qdiff=0 rise=1 td=$&t_fall
meas tran t_next when qdiff=0 fall=1 td=$&t_rise
let top_from = t_fall + 3e-9
let top_to = t_rise - 3e-9
let bottom_from = t_rise + 3e-9
let bottom_to = t_next - 3e-9
meas tran top_max max v(xdrv) from=$&top_from to=$&top_to
meas tran top_min min v(xdrv) from=$&top_from to=$&top_to
meas tran bottom_max max v(xdrv) from=$&bottom_from to=$&bottom_to
meas tran bottom_min min v(xdrv) from=$&bottom_from to=$&bottom_to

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
echo "zout_re_ohm = $&zout_re_ohm"
echo "zout_im_ohm = $&zout_im_ohm"
echo "swing_mv = $&swing_mv"
echo "flat_pct = $&flat_pct"
echo "crystal_ua = $&crystal_ua"
echo "delay_ns = $&delay_ns"
echo "neut_ratio = $&neut_ratio"
echo "neut_skew_deg = $&neut_skew_deg"

* powered down
alterparam enable=0
reset
op
let off_xdrv_mv = 1e3*v(xdrv)
echo "off_xdrv_mv = $&off_xdrv_mv"
.endc
.end
