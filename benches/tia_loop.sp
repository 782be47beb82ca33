tia_loop: tia loop gain through the fb port with the core around it, rin and z_t at fs
.include benches/xtal.sp
.include benches/harness.sp
.include benches/probe.sp
.include ip/figxtal.sp
.param tian_v=0 tian_i=0 qac=0

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k

* loop opened between the feedback network and xsns; the driver inputs are
* apart from the comparator, at rest through 1 kohm, and a replica driver loads qd and qdb
xc vdd 0 ibias en xdrv xsns clk fbn vtia vtia qd qdb qdi qdbi fold fold neut neut figxtal_core
xp fbn xsns loop_probe
vqd qds 0 dc {vdd/2} ac {qac/2}
vqdb qdbs 0 dc {vdd/2} ac {-qac/2}
rqd qds qdi 1k
rqdb qdbs qdbi 1k
xrref vdd ibrep ref_mirror
xrep vdd 0 vdd ibrep qd qdb xrep xsrep rfold rfold rneut rneut xo_drv
xqrep xrep xsrep xtal
rsrep xsrep 0 45

* crystal, sensed where it enters the xsns pad
xq xdrv xsns_pin xtal
vsense xsns_pin xsns dc 0

.control
set num_threads=1
op
let vin = v(xsns)
let vout = v(vtia)
let isupply = -i(v.xh.vsup)*1e6
echo "vin_dc = $&vin"
echo "vout_dc = $&vout"
echo "supply_ua = $&isupply"

alterparam tian_v=1
reset
ac dec 50 1meg 10g
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 1meg 10g
wrdata tia_loop.txt ac1.v(xsns) ac1.i(v.xp.vtian) ac2.v(xsns) ac2.i(v.xp.vtian)

* rin and z_t at fs, driven through the driver
alterparam tian_i=0
alterparam qac=1
reset
ac lin 1 16.0606meg 16.0606meg
let zin = v(xsns)/i(vsense)
let zt = -v(vtia)/i(vsense)
let rin = real(zin)
let xin = imag(zin)
let ztmag = mag(zt)
let ztdeg = cph(zt)*180/pi
echo "rin_ohm = $&rin"
echo "xin_ohm = $&xin"
echo "zt_ohm = $&ztmag"
echo "z_t_deg = $&ztdeg"
.endc
.end
