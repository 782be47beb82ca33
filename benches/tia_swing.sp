tia_swing: xo_tia output swing with the crystal carrying about 160 uA at fs, comparator load
.include benches/xtal.sp
.include benches/harness.sp
.include ip/xo_bias.sp
.include ip/xo_tia.sp
.include ip/xo_comp.sp
.param amp=8m fs=16.0606meg preset=0

* supply, reference and enable
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k
xref vdd ibias ref_mirror
xbias vdd 0 ibias en ib_tia ib_drv ib_comp xo_bias

* block under test with fb joined to xsns, real comparator on vtia
xtia vdd 0 en ib_tia xsns xsns vtia xo_tia
xcomp vdd 0 en ib_comp vtia q qd qdb xo_comp
cqd qd 0 20f
cqdb qdb 0 20f
cq q 0 5f

* crystal tuned to fs and driven at its near pin, with the crystal and pins as the
* source impedance. the preset starts the motional current in phase with the drive,
* so a short run is close to steady.
vsrc src 0 dc 0 ac 1 sin(0 {amp} {fs})
xq src xsns_pin xtal lm=10u cm=9.8201p ipreset={preset} tkick={1/fs-0.5n}
vsense xsns_pin xsns dc 0

.save v(vtia) v(xsns) v(src) i(vsense) i(v.xq.vm) v(xtia.xamp_a)

.options reltol=1e-4
.control
set num_threads=1

* rest level
op
let rest = v(vtia)
echo "vtia_rest_v = $&rest"

* drive for the target current from the small-signal loop resistance
ac lin 1 16.0606meg 16.0606meg
let rloop = mag(v(src)/i(vsense))
let drive = 160e-6*rloop
let drive_mv = 1e3*drive
echo "drive_mv = $&drive_mv"
alterparam amp = $&drive
alterparam preset = -160u
reset

* the residue of the preset settles by 1 us, and the last eight periods are measured
tran 0.05n 1.6u 1.0u
wrdata tia_swing.txt v(vtia) i(v.xq.vm) v(xtia.xamp_a) v(xsns)
.endc
.end
