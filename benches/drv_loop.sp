xo_drv local loop, output impedance and switching
.include ip/xo_drv.sp
.include ip/xo_bias.sp
.include benches/xtal.sp

.param period={1/16.06e6} edge=0.3n rest=20n
.param tkick={rest+3*period} kick={127e-6*1.714e6}
.param loop_v=0 loop_i=0 test_i=0 input_v=0

* supplies, one per instance
vdd_l supply_l 0 {vdd}
vdd_t supply_t 0 {vdd}
iref_l supply_l ibias_l 10u
rref_l supply_l ibias_l 10meg
xbias_l supply_l 0 ibias_l supply_l spare_tia_l ib_l spare_comp_l xo_bias
iref_t supply_t ibias_t 10u
rref_t supply_t ibias_t 10meg
xbias_t supply_t 0 ibias_t supply_t spare_tia_t ib_t spare_comp_t xo_bias

* loop instance, inputs at rest
vmid_l mid_l 0 {vdd/2}
rqd_l mid_l qd_l 1k
rqdb_l mid_l qdb_l 1k
xl supply_l 0 supply_l ib_l qd_l qdb_l xdrv_l sense_l xo_drv
xboard_l xdrv_l sense_l xtal_board
rtia_l sense_l tia_l 60
vtia_l tia_l 0 0.4

* open the gate resistor with a matched copy so the probe is the only path
xcopy copy_a copy_b 0 rppd w=1u l=0.4u
ecopy_a drive_a 0 xl.fold_d 0 1
vcopy_a drive_a copy_a 0
fcopy_a 0 xl.fold_d vcopy_a 1
ecopy_b drive_b 0 xl.gate_d 0 1
vcopy_b drive_b copy_b 0
fcopy_b 0 xl.gate_d vcopy_b 1

* tian probe
vprobe xl.fold_d xl.gate_d dc 0 ac {loop_v}
iprobe 0 xl.fold_d dc 0 ac {loop_i}

* switching instance, at rest until the first edge
vqd_t drive_qd 0 dc {vdd/2} ac {input_v/2} pwl(0 {vdd/2} {rest} {vdd/2} {rest+edge} {vdd} {rest+period/2} {vdd}
+ {rest+period/2+edge} 0 {rest+period} 0 {rest+period+edge} {vdd}) r={rest+edge}
vqdb_t drive_qdb 0 dc {vdd/2} ac {-input_v/2} pwl(0 {vdd/2} {rest} {vdd/2} {rest+edge} 0 {rest+period/2} 0
+ {rest+period/2+edge} {vdd} {rest+period} {vdd} {rest+period+edge} 0) r={rest+edge}
rqd_t drive_qd qd_t 1k
rqdb_t drive_qdb qdb_t 1k
xt supply_t 0 supply_t ib_t qd_t qdb_t xdrv_t sense_t xo_drv
vsense xdrv_t pad_t 0
xboard_t pad_t sense_t xtal_board kick={kick} tkick={tkick}
rtia_t sense_t tia_t 60
vtia_t tia_t 0 0.4
itest 0 xdrv_t dc 0 ac {test_i}

.control
set num_threads=1
set noaskquit
let period = 1/16.06e6
let t_kick = 20e-9 + 3*period
let t_end = t_kick + 6*period
let t_win = t_end - 2*period

* loop gain by tian's method, output impedance on the switching instance
alterparam loop_v = 1
alterparam test_i = 1
reset
ac dec 40 1e5 1e10
set first = $curplot
let ix1 = i(vprobe)
let vx1 = v(xl.fold_d)
let zout = v(xdrv_t)/(1 - i(vsense))
let zout_re = real(zout)
let zout_im = imag(zout)
meas ac zre find zout_re at=16.06e6
meas ac zim find zout_im at=16.06e6
set zr = $&zre
set zi = $&zim
alterparam loop_v = 0
alterparam loop_i = 1
alterparam test_i = 0
reset
ac dec 40 1e5 1e10
let ix2 = i(vprobe)
let vx2 = v(xl.fold_d)
let dd = 2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2
let loop = -1/(1 - 1/dd)
wrdata drv_loop.txt loop
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fcross when loop_mag=1 fall=last
meas ac ph_cross find loop_ph at=fcross
meas ac gain_low find loop_mag at=1e6
meas ac gain_fz find loop_mag at=16.06e6
let pm = 180 + ph_cross
set pm = $&pm
set fcross = $&fcross
set gain_low = $&gain_low
set gain_fz = $&gain_fz

* small-signal gain from rest
alterparam loop_i = 0
alterparam input_v = 1
reset
ac dec 20 1e5 1e9
let gain = v(xdrv_t)
let gain_mag = mag(gain)
let gain_ph = cph(gain)
meas ac gain_1m find gain_mag at=1e6
meas ac gain_16m find gain_mag at=16.06e6
meas ac phase_16m find gain_ph at=16.06e6
let small_delay = (pi - abs(phase_16m))/(2*pi*16.06e6)
set gain_1m = $&gain_1m
set gain_16m = $&gain_16m
set small_delay = $&small_delay

* switching with the crystal running
alterparam input_v = 0
reset
tran 10p $&t_end 0 10p
meas tran high max v(xdrv_t) from=$&t_win to=$&t_end
meas tran low min v(xdrv_t) from=$&t_win to=$&t_end
let mid = (high + low)/2
meas tran nmax max v(xt.xneut) from=$&t_win to=$&t_end
meas tran nmin min v(xt.xneut) from=$&t_win to=$&t_end
let nmid = (nmax + nmin)/2
let qdiff = v(qd_t) - v(qdb_t)
meas tran t_qr when qdiff=0 rise=1 td=$&t_win
meas tran t_qf when qdiff=0 fall=1 td=$&t_win
meas tran t_xf when v(xdrv_t)=$&mid fall=1 td=$&t_qr
meas tran t_xr when v(xdrv_t)=$&mid rise=1 td=$&t_qf
meas tran t_nr when v(xt.xneut)=$&nmid rise=1 td=$&t_qr
meas tran t_nf when v(xt.xneut)=$&nmid fall=1 td=$&t_qf
meas tran idd avg i(vdd_t) from=$&t_win to=$&t_end
meas tran icrystal max i(vsense) from=$&t_win to=$&t_end

* fundamental phasors over the window for the loaded output impedance
let wz = 2*pi*16.06e6
let vcos = v(xdrv_t)*cos(wz*time)
let vsin = v(xdrv_t)*sin(wz*time)
let icos = i(vsense)*cos(wz*time)
let isin = i(vsense)*sin(wz*time)
meas tran vc integ vcos from=$&t_win to=$&t_end
meas tran vs integ vsin from=$&t_win to=$&t_end
meas tran ic integ icos from=$&t_win to=$&t_end
meas tran is integ isin from=$&t_win to=$&t_end
let d_fall = t_xf - t_qr
let d_rise = t_xr - t_qf
let swing_mv = 1e3*(high - low)
let delay_ns = 1e9*max(d_fall, d_rise)
let neut_skew_ps = 1e12*max(abs(t_nr - t_xf), abs(t_nf - t_xr))
let neut_swing_mv = 1e3*(nmax - nmin)
let idd_ua = -1e6*idd
let crystal_ua = 1e6*icrystal
let zout_re_ohm = $zr
let zout_im_ohm = abs($zi)
let phase_margin_deg = $pm
echo "loop: crossover $fcross Hz, gain $gain_low at 1 MHz, $gain_fz at 16 MHz"
echo "zout at rest $zr + j $zi ohm"
echo "gain from rest $gain_1m at 1 MHz, $gain_16m at 16 MHz, small-signal delay $small_delay s"
echo "xdrv $&low to $&high, xneut $&nmin to $&nmax, crystal peak $&crystal_ua uA"
echo "delay fall $&d_fall rise $&d_rise"
echo "phasors v $&vc $&vs i $&ic $&is"
echo "last_margin_deg = $&phase_margin_deg"
echo "zout_re_ohm = $&zout_re_ohm"
echo "zout_im_ohm = $&zout_im_ohm"
echo "swing_mv = $&swing_mv"
echo "neut_swing_mv = $&neut_swing_mv"
echo "delay_ns = $&delay_ns"
echo "neut_skew_ps = $&neut_skew_ps"
echo "idd_ua = $&idd_ua"
echo "gain_vv = $gain_1m"
.endc
.end
