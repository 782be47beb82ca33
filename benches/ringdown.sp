ringdown of the crystal alone at the bench integration settings
.include benches/xtal.sp
.option method=trap
Xq a 0 xtal_bvd kick={100e-6*1.7145e6} tkick=10n
Vsh a 0 0
.tran 0.1n 100u 0 0.1n
.control
set num_threads=1
run
wrdata ringdown.txt i(vsh)
.endc
.end
