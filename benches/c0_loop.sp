c0_loop: whole loop broken at the driver input, motional branches open
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp

Xh vdd ibias clk core_harness
Ven enp 0 {vdd}
Ren enp en 1k
Xc vdd ibias en clk vtia qd qdb qdi qdbi xdrv xsns core_open

* crystal without its motional branches
Xpa xdrv pa xtal_pin
Xpb xsns pb xtal_pin
C0 pa pb 1.65p

* break at the driver input
Xb qd qdb qdi qdbi loop_break

.ac dec 100 1meg 10g
.control
set num_threads=1
run
wrdata c0_loop.txt v(qd)-v(qdb)
.endc
.end
