comparator with its bias, driver and buffer, sine drive at fs
.include ip/xo_comp.sp
.include ip/xo_drv.sp
.include ip/xo_buf.sp
.include ip/xo_bias.sp
.include benches/harness.sp
.include benches/xtal.sp
.include sg13g2_stdcell.spice

.param amp=0.13 fin=16.0606meg level=0.45 en0={vdd} ton=1n tedge=1n

* supplies, one each for comparator, driver and bias, buffer
vdd_c vdd_c 0 {vdd}
vdd_d vdd_d 0 {vdd}
vdd_b vdd_b 0 {vdd}

* enable through 1 kohm
ven en_src 0 pwl(0 {en0} {ton} {en0} {ton+tedge} {vdd})
ren en_src en 1k

* bias
xref vdd_d ibias ref_mirror
xbias vdd_d 0 ibias en spare_tia ib_drv ib_comp xo_bias

* tia output, 100 ohm
vsig src 0 dc {level} ac 1 sin({level} {amp} {fin})
rsrc src vtia 100

xc vdd_c 0 en ib_comp vtia q qd qdb xo_comp

* driver with the crystal
xd vdd_d 0 en ib_drv qd qdb xdrv xsns fold fold neut neut xo_drv
xcrystal xdrv xsns xtal
rsns xsns 0 45

* buffer and one standard-cell load
xb vdd_b 0 q clk xo_buf
xload clkb clk vdd_b 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1
let per = 1/16.0606e6
let fs = 16.0606e6

* rest
op
let idd_ua = -1e6*i(vdd_c)
let rest_qd = v(qd)
let rest_qdb = v(qdb)
let rest_q = v(q)
echo "idd_ua = $&idd_ua"
echo "rest_qd_v = $&rest_qd"
echo "rest_qdb_v = $&rest_qdb"
echo "rest_q_v = $&rest_q"

* small-signal gain and the lead
* the lead is the phase of each degenerated pair's gate-source voltage against its input, summed over both stages
ac lin 1 16.0606meg 16.0606meg
let hd = (v(qd)-v(qdb))/v(vtia)
let gain_vv = mag(hd)
let hlead1 = ((v(xc.inp)-v(xc.s1p))-(v(xc.inn)-v(xc.s1n)))/(v(xc.inp)-v(xc.inn))
let hlead2 = ((v(xc.d1n)-v(xc.s2p))-(v(xc.d1p)-v(xc.s2n)))/(v(xc.d1n)-v(xc.d1p))
let lead_deg = 180/pi*(cph(hlead1)+cph(hlead2))
let hpre = (v(xc.d3p)-v(xc.d3n))/v(vtia)
let pre_deg = 180/pi*cph(hpre)
let pre_vv = mag(hpre)
echo "gain_vv = $&gain_vv"
echo "lead_deg = $&lead_deg"
set lead = "$&lead_deg"
echo "pre_vv = $&pre_vv"
echo "pre_deg = $&pre_deg"

* steady and quarter amplitude
foreach a 0.13 0.0325
  alterparam amp=$a
  reset
  tran 0.05n 1.5u 1u 0.05n
  let dq = v(qd)-v(qdb)
  let vhalf = 0.5*v(vdd_b)
  meas tran t0 when v(vtia)=0.45 rise=2
  meas tran t1 when v(vtia)=0.45 fall=2
  let tw0 = t0 - 0.25*per
  let tw1 = t1 - 0.25*per
  meas tran tqr when dq=0 rise=1 td=tw0
  meas tran tqf when dq=0 fall=1 td=tw1
  let delay = 0.5e9*((tqr-t0)+(tqf-t1))
  let skew = 1e9*((tqr-t0)-(tqf-t1))
  let tend = t0 + 6*per
  meas tran qdhi max v(qd) from=t0 to=tend
  meas tran qdlo min v(qd) from=t0 to=tend
  let lo = qdlo + 0.1*(qdhi-qdlo)
  let hi = qdlo + 0.9*(qdhi-qdlo)
  meas tran qr1 when v(qd)=lo rise=1 td=t0
  meas tran qr2 when v(qd)=hi rise=1 td=qr1
  meas tran qf1 when v(qd)=hi fall=1 td=t0
  meas tran qf2 when v(qd)=lo fall=1 td=qf1
  meas tran br1 when v(qdb)=lo rise=1 td=t0
  meas tran br2 when v(qdb)=hi rise=1 td=br1
  meas tran bf1 when v(qdb)=hi fall=1 td=t0
  meas tran bf2 when v(qdb)=lo fall=1 td=bf1
  let edges = vector(4)
  let edges[0] = qr2-qr1
  let edges[1] = qf2-qf1
  let edges[2] = br2-br1
  let edges[3] = bf2-bf1
  let edge = 1e9*vecmax(edges)
  meas tran cr1 when v(clk)=vhalf rise=1 td=t0
  meas tran cr5 when v(clk)=vhalf rise=5 td=t0
  meas tran clkhi avg v(clk) from=cr1 to=cr5
  meas tran supply avg v(vdd_b) from=cr1 to=cr5
  let duty = 100*clkhi/supply
  meas tran icomp avg i(vdd_c) from=t0 to=tend
  let run_ua = -1e6*icomp
  let swing = qdhi - qdlo
  if $a = 0.13
    echo "delay_ns = $&delay"
    echo "skew_ns = $&skew"
    echo "edge_ns = $&edge"
    echo "duty_pct = $&duty"
    echo "run_ua = $&run_ua"
    echo "qd_swing_v = $&swing"
    let gate = delay + $lead/360/fs*1e9
    echo "gate_ns = $&gate"
  else
    echo "delay_quarter_ns = $&delay"
    echo "skew_quarter_ns = $&skew"
    echo "edge_quarter_ns = $&edge"
    echo "duty_quarter_pct = $&duty"
  end
end

* start-up from en low, no signal
* settled once the preamplifier output, the first inverter input and both
* driver inputs stay within 10 mV (summed) of their final values
alterparam amp=0
alterparam en0=0
alterparam ton=100n
reset
tran 5n 8u 0 10n
let last = length(time)-1
let pre = v(xc.d3p)-v(xc.d3n)
let gin = v(xc.xsqd.g)-v(xc.trip)
let miss = abs(pre-pre[last])+abs(gin-gin[last])+abs(v(qd)-v(qd)[last])+abs(v(qdb)-v(qdb)[last])
let late = (miss gt 0.01)*time
let settle = 1e9*(vecmax(late)-100e-9)
let tail = length(time)-200
let qd_ripple = 1e3*(vecmax(v(qd)[tail,last])-vecmin(v(qd)[tail,last]))
echo "settle_ns = $&settle"
echo "qd_rest_ripple_mv = $&qd_ripple"

* power-down
alterparam ton=1
reset
op
let off_na = -1e9*(i(vdd_c)+i(vdd_b))
let off_q = v(q)
let off_qd = v(qd)
let off_qdb = v(qdb)
echo "off_na = $&off_na"
echo "off_q_v = $&off_q"
echo "off_qd_v = $&off_qd"
echo "off_qdb_v = $&off_qdb"
.endc
.end
