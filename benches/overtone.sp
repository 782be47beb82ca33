overtone: whole core from equal seeds in the base tone and the third overtone
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap
.param seed=1u

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xdut vdd 0 ibias en xdrv xsns clk figxtal
xq xdrv xsns xtal ipreset={seed} ipreset3={seed} tkick=100n

.tran 0.1n 6u 0 0.1n
.control
set num_threads=1
save i(v.xq.vm) i(v.xq.vkick3)
run
wrdata overtone.txt i(v.xq.vm) i(v.xq.vkick3)
.endc
.end
