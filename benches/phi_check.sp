phi_check: open-loop phi beside the closed loop kicked at four currents around its steady current
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp
.include ip/figxtal.sp
.option method=trap
.param amp=0.09 dxl=1f ipreset=80u

* open loop
xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xo vdd ibias en clk xdrv xsns vtia src open_at_vtia
vsrc src 0 sin(0.4 {amp} 16.0606meg)
xq xdrv xsns xtal lm=10u cm=9.8201p dxl={dxl}

* closed loop, own supply
xhc vddc ibiasc clkc core_harness
xdut vddc 0 ibiasc en xdrvc xsnsc clkc figxtal
xqc xdrvc xsnsc xtal ipreset={ipreset}

.tran 0.1n 2.1u 0 0.1n
.control
set num_threads=1
save v(src) v(xo.vcmp) v(xo.qd) v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm) i(v.xqc.vm) v(xqc.n1) v(xqc.n4)
alterparam amp=0.09
alterparam dxl=1f
alterparam ipreset=70u
reset
run
wrdata phi_low.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm) i(v.xqc.vm) v(xqc.n1)-v(xqc.n4)
alterparam amp=0.18
alterparam dxl=1f
alterparam ipreset=120u
reset
run
wrdata phi_high.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm) i(v.xqc.vm) v(xqc.n1)-v(xqc.n4)
alterparam amp=0.18
alterparam dxl=34n
alterparam ipreset=170u
reset
run
wrdata phi_high_dx.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm) i(v.xqc.vm) v(xqc.n1)-v(xqc.n4)
alterparam amp=0.09
alterparam dxl=34n
alterparam ipreset=230u
reset
run
wrdata phi_low_dx.txt v(src) v(xo.vcmp) v(xo.qd)-v(xo.qdb) v(xdrv) v(vtia) i(v.xq.vm) i(v.xqc.vm) v(xqc.n1)-v(xqc.n4)
.endc
.end
