c0_loop: loop gain through a probe at vtia with the motional branches open, 1 MHz to 10 GHz
.include benches/xtal.sp
.include benches/harness.sp
.include benches/probe.sp
.include ip/figxtal.sp
.param tian_v=0 tian_i=0

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xc vdd 0 ibias en xdrv xsns clk xsns vtia vcmp qd qdb qd qdb fold fold neut neut figxtal_core
xp vtia vcmp loop_probe
xq xdrv xsns xtal cm=1e-24 c3=1e-24

.control
set num_threads=1
alterparam tian_v=1
reset
ac dec 100 1meg 10g
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 100 1meg 10g
wrdata c0_loop.txt ac1.v(vcmp) ac1.i(v.xp.vtian) ac2.v(vcmp) ac2.i(v.xp.vtian)
.endc
.end
