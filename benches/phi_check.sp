phi_check: open-loop phi against the closed loop at its steady current
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp
.include ip/figxtal.sp
.option method=trap
.param dxl=1f ipreset=90u

* open loop
Xh vdd ibias clk core_harness
Ven enp 0 {vdd}
Ren enp en 1k
Xo vdd ibias en clk qdi qdbi qd qdb pa n1 openloop dxl={dxl}

* closed loop, own supply
Xhc vddc ibiasc clkc core_harness
Xdut vddc 0 ibiasc en xdrvc xsnsc clkc figxtal
Xq xdrvc xsnsc xtal ipreset={ipreset} tkick=100n

.tran 0.1n 3u 0 0.1n
.control
set num_threads=1
save v(qdi) v(qdbi) v(qd) v(qdb) v(n1) v(pa) i(v.xq.vm) v(xq.n1) v(xq.n4)
alterparam dxl=1f
reset
run
wrdata phi_plain.txt v(qdi)-v(qdbi) v(qd)-v(qdb) (v(pa)-v(n1))/6.14 i(v.xq.vm) v(xq.n1)-v(xq.n4)
alterparam dxl=34n
reset
run
wrdata phi_dx.txt v(qdi)-v(qdbi) v(qd)-v(qdb) (v(pa)-v(n1))/6.14 i(v.xq.vm) v(xq.n1)-v(xq.n4)
.endc
.end
