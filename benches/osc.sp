osc: whole core and crystal from a preset motional current
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap
.param ipreset=36u

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xdut vdd 0 ibias en xdrv xsns clk figxtal
xq xdrv xsns xtal ipreset={ipreset} tkick=100n

.tran 0.1n 10u 0 0.1n
.control
set num_threads=1
save i(v.xq.vm) v(clk)
run
wrdata osc.txt i(v.xq.vm) v(clk)
.endc
.end
