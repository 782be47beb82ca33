kloop: loop gain at fs from rest through a probe at vtia, crystal tuned to fs, then a short limiting run
.include benches/xtal.sp
.include benches/harness.sp
.include benches/probe.sp
.include ip/figxtal.sp
.option method=trap
.param tian_v=0 tian_i=0 acm=0

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xc vdd 0 ibias en xdrv xsns clk xsns vtia vcmp qd qdb qd qdb fold fold neut neut figxtal_core
xp vtia vcmp loop_probe
xq xdrv xsns xtal lm=10u cm=9.8201p acm={acm} ipreset=100u tkick=0.1u

.control
set num_threads=1
alterparam tian_v=1
reset
ac lin 17 16.0506meg 16.0706meg
alterparam tian_v=0
alterparam tian_i=1
reset
ac lin 17 16.0506meg 16.0706meg
alterparam tian_i=0
alterparam acm=1
reset
ac lin 17 16.0506meg 16.0706meg
wrdata kloop_ac.txt ac1.v(vcmp) ac1.i(v.xp.vtian) ac2.v(vcmp) ac2.i(v.xp.vtian) ac3.i(v.xq.vm)

* limiting current of the closed loop
alterparam acm=0
save i(v.xq.vm)
reset
tran 0.1n 0.8u 0 0.1n
wrdata kloop_limit.txt i(v.xq.vm)
.endc
.end
