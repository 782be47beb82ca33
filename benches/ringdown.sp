ringdown: the crystal alone at the bench integration settings, both pins grounded
.include benches/xtal.sp
.option method=trap
xq 0 0 xtal ipreset=100u tkick=10n
.tran 0.1n 100u 0 0.1n
.control
set num_threads=1
save i(v.xq.vm)
run
wrdata ringdown.txt i(v.xq.vm)
.endc
.end
