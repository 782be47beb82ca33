pulling: loop opened at vtia, sine at fs at two amplitudes, with and without a series reactance
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp
.include ip/figxtal.sp
.option method=trap
.param amp=0.09 dxl=1f

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xo vdd ibias en clk xdrv xsns vtia src open_at_vtia
vsrc src 0 sin(0.4 {amp} 16.0606meg)
xq xdrv xsns xtal lm=10u cm=9.8201p dxl={dxl}

* no crystal envelope is judged here, so the step may reach 0.2 ns; the tuned
* branch then resonates about 30 ppm low, which moves the crystal line by -0.04 deg at tt
.tran 0.1n 2.1u 0 0.2n
.control
set num_threads=1
save v(src) v(xo.vcmp) v(xo.qd) v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm)
alterparam amp=0.09
reset
run
wrdata pulling_low.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm)
alterparam amp=0.18
reset
run
wrdata pulling_high.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm)
alterparam dxl=34n
reset
run
wrdata pulling_high_dx.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm)
alterparam amp=0.09
reset
run
wrdata pulling_low_dx.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm)
.endc
.end
