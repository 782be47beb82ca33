tia_swing: xo_tia output swing in the closed loop with the crystal kicked to about 160 uA at fs
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xdut vdd 0 ibias en xdrv xsns clk figxtal

* the crystal's envelope moves by well under 1% over the run, so the tia sees
* the preset current throughout
xq xdrv xsns_pin xtal ipreset=160u tkick=50n
vsense xsns_pin xsns dc 0

.control
set num_threads=1

* rest level
op
let rest = v(xdut.vtia)
echo "vtia_rest_v = $&rest"

* record from 0.9 us, well after the kick, and measure the last eight periods
save v(xdut.vtia) i(v.xq.vm) v(xdut.xcore.xtia.xamp_a) v(xsns)
tran 0.1n 1.4u 0.9u 0.1n
wrdata tia_swing.txt v(xdut.vtia) i(v.xq.vm) v(xdut.xcore.xtia.xamp_a) v(xsns)
.endc
.end
