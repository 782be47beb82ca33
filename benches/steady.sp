steady: whole core kicked at three currents around its steady current
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap
.param ipreset=100u

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xdut vdd 0 ibias en xdrv xsns clk figxtal
xq xdrv xsns xtal ipreset={ipreset} tkick=100n

.tran 0.1n 2.2u 0 0.1n
.control
set num_threads=1
save i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1) v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
alterparam ipreset=60u
reset
run
wrdata steady_low.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
alterparam ipreset=130u
reset
run
wrdata steady_middle.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
alterparam ipreset=220u
reset
run
wrdata steady_high.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
.endc
.end
