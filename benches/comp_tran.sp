comparator and clock buffer, sine drive at 16.06 MHz
.include ip/xo_comp.sp
.include ip/xo_buf.sp
.include ip/xo_bias.sp

.param amp=0.127 enlev=1 fin=16.06meg

* supplies, reference current kept off the block supply
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddi vddi 0 {vdd}
ven en 0 {enlev*vdd}
iref vddi ibias 10u
rref vddi ibias 10meg
xbias vddi 0 ibias vddi spare_tia spare_drv ib xo_bias

* tia follower, 150 ohm
vsig src 0 dc 0.4 ac 1 sin(0.4 {amp} {fin})
rsrc src vtia 150

xc vdd 0 en ib vtia q qd qdb xo_comp
xb vddb 0 q clk xo_buf

* driver input pair and one inv_1
cqd qd 0 20f
cqdb qdb 0 20f
xln clkb clk 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlp clkb clk vddb vddb sg13_lv_pmos w=1.12u l=0.13u

.options method=gear reltol=1e-4
.control
set num_threads=1
set tper = 62.266e-9

* rest levels and small-signal gain
op
let rest_qd = v(qd)
let rest_qdb = v(qdb)
let rest_q = v(q)
let rest_ua = -i(vdd)*1e6
echo "rest_qd = $&rest_qd"
echo "rest_qdb = $&rest_qdb"
echo "rest_q = $&rest_q"
echo "rest_idd_ua = $&rest_ua"

ac lin 1 16.06meg 16.06meg
let hd = (v(qd)-v(qdb))/v(vtia)
let gain_vv = mag(hd)
let gain_ph = 180/pi*cph(hd)
let hin = v(xc.inp)/v(vtia)
let lead_deg = 180/pi*cph(hin)
let hchain = (v(xc.xsd.g)-v(xc.xsdb.g))/(v(xc.pm)-v(xc.pp))
let lead_stage = 180/pi*cph(hchain)
echo "gain_vv = $&gain_vv"
echo "gain_phase_deg = $&gain_ph"
echo "lead_deg = $&lead_deg"
echo "stage_lead_deg = $&lead_stage"

* large and small drive
foreach a 0.127 0.02
  alterparam amp=$a
  reset
  tran 0.02n 3u 0 0.05n
  let dq = v(qd)-v(qdb)
  meas tran t0 when v(vtia)=0.4 rise=1 td=2.5u
  meas tran t1 when v(vtia)=0.4 fall=1 td=2.5u
  let tw0 = t0 - 15e-9
  let tw1 = t1 - 15e-9
  meas tran tqr when dq=0 rise=1 td=$&tw0
  meas tran tqf when dq=0 fall=1 td=$&tw1
  meas tran tsr when v(q)=0.5*v(vdd) rise=1 td=$&tw0
  meas tran tsf when v(q)=0.5*v(vdd) fall=1 td=$&tw1
  let tend = t0 + 10*$tper
  meas tran clkavg avg v(clk) from=$&t0 to=$&tend
  meas tran vddavg avg v(vdd) from=$&t0 to=$&tend
  meas tran icomp avg i(vdd) from=$&t0 to=$&tend
  meas tran ibuf avg i(vddb) from=$&t0 to=$&tend
  meas tran qdmax max v(qd) from=$&t0 to=$&tend
  meas tran qdmin min v(qd) from=$&t0 to=$&tend
  let delay_ns = 0.5e9*((tqr-t0)+(tqf-t1))
  let skew_ns = 1e9*((tqr-t0)-(tqf-t1))
  let qdelay_ns = 0.5e9*((tsr-t0)+(tsf-t1))
  let qskew_ns = 1e9*((tsr-t0)-(tsf-t1))
  let duty_pct = 100*clkavg/vddavg
  let idd_ua = -1e6*(icomp+ibuf)
  let ibuf_ua = -1e6*ibuf
  let swing = qdmax - qdmin
  if $a = 0.127
    echo "delay_ns = $&delay_ns"
    echo "skew_ns = $&skew_ns"
    echo "q_delay_ns = $&qdelay_ns"
    echo "q_skew_ns = $&qskew_ns"
    echo "duty_pct = $&duty_pct"
    echo "idd_ua = $&idd_ua"
    echo "buf_ua = $&ibuf_ua"
    echo "qd_swing = $&swing"
  else
    echo "delay_20mv_ns = $&delay_ns"
    echo "skew_20mv_ns = $&skew_ns"
    echo "duty_20mv_pct = $&duty_pct"
    echo "idd_20mv_ua = $&idd_ua"
    echo "qd_swing_20mv = $&swing"
  end
end

* power-down
alterparam enlev=0
reset
op
let off_na = -1e9*(i(vdd)+i(vddb))
let off_q = v(q)
let off_qd = v(qd)
let off_qdb = v(qdb)
echo "off_na = $&off_na"
echo "off_q = $&off_q"
echo "off_qd = $&off_qd"
echo "off_qdb = $&off_qdb"
.endc
.end
