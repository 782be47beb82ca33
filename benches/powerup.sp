powerup: supply and enable ramp, then a small seed in the crystal
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap

* supply ramp, enable after it, seed after settling
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 0.5
csup vdd 0 1n
xref vdd ibias ref_mirror
ven enp 0 pwl(0 0 2u 0 2.01u {vdd})
ren enp en 1k
vload vload 0 {vdd}
xload load clk vload 0 sg13g2_inv_1
xdut vdd 0 ibias en xdrv xsns clk figxtal
xq xdrv xsns xtal ipreset=0.5u tkick=10u

* settling and spectral lines are judged here, not the crystal envelope, so the
* step may reach 0.5 ns; at 1 ns the spurious ratio moved by 8%
.tran 0.1n 18u 0 0.5n
.control
set num_threads=1
save i(v.xq.vm) v(xdut.vtia) v(xdut.qd) v(xdut.qdb) v(xdut.xcore.xbias.pg) v(xdut.xcore.xbias.nd) v(xdut.xcore.xdrv.level)
run
wrdata powerup.txt i(v.xq.vm) v(xdut.vtia) v(xdut.qd) v(xdut.qdb) v(xdut.xcore.xbias.pg) v(xdut.xcore.xdrv.level)
.endc
.end
