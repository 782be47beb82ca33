kloop: small-signal loop gain at fs from rest, crystal as rn and an lc tuned to fs
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp

Xh vdd ibias clk core_harness
Ven enp 0 {vdd}
Ren enp en 1k
Xc vdd ibias en clk vtia qd qdb qdi qdbi xdrv xsns core_open

* crystal as rn and an lc tuned to fs
Xpa xdrv pa xtal_pin
Xpb xsns pb xtal_pin
C0 pa pb 1.65p
Rn pa n1 6.14
Lx n1 n2 10u
Cx n2 n3 9.8201p
Vx n3 pb 0

* break at the driver input
Xb qd qdb qdi qdbi loop_break

.ac lin 1 16.0606meg 16.0606meg
.control
set num_threads=1
run
let loop = v(qd)-v(qdb)
let k = mag(loop)
let kdeg = 180*cph(loop)/pi
let zt = mag(v(vtia)/i(vx))
echo "k = $&k"
echo "k_phase_deg = $&kdeg"
echo "zt_ohm = $&zt"
.endc
.end
