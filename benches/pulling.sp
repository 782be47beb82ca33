pulling: open loop at the series resonance, with and without a series reactance
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp
.option method=trap
.param dxl=1f

Xh vdd ibias clk core_harness
Ven enp 0 {vdd}
Ren enp en 1k
Xo vdd ibias en clk qdi qdbi qd qdb pa n1 openloop dxl={dxl}

.tran 0.1n 3u 0 0.1n
.control
set num_threads=1
save v(qdi) v(qdbi) v(qd) v(qdb) v(n1) v(pa)
alterparam dxl=1f
reset
run
wrdata pulling_plain.txt v(qdi)-v(qdbi) v(qd)-v(qdb) (v(pa)-v(n1))/6.14
alterparam dxl=34n
reset
run
wrdata pulling_dx.txt v(qdi)-v(qdbi) v(qd)-v(qdb) (v(pa)-v(n1))/6.14
.endc
.end
