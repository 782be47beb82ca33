phi_settled: closed loop kicked at its own steady current, as estimated from the kicks of phi_check
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap
.param ipreset=90u

xhc vddc ibiasc clkc core_harness
ven enp 0 {vdd}
ren enp en 1k
xdut vddc 0 ibiasc en xdrvc xsnsc clkc figxtal
xqc xdrvc xsnsc xtal ipreset={ipreset}

.tran 0.1n 2.1u 0 0.1n
.control
set num_threads=1
save i(v.xqc.vm) v(xqc.n1) v(xqc.n4)
run
wrdata phi_settled.txt i(v.xqc.vm) v(xqc.n1)-v(xqc.n4)
.endc
.end
