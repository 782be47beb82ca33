phase_noise: loop noise at the crystal for a leeson estimate
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp
.include ip/figxtal.sp
.param amp=0.13

* loop opened at vtia; the source sets the drive, and at rest the loop stays open for .noise
xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xo vdd ibias en clk xdrv xsns vtia src open_at_vtia
vsrc src 0 dc 0.4 sin(0.4 {amp} 16.0606meg)
xq xdrv xsns xtal acm=1

.control
set num_threads=1
tran 0.1n 2u
wrdata phase_noise_drive.txt v(xdrv)
ac lin 1 16.0606meg 16.0606meg
let yre = -real(i(v.xq.vm))
let yim = -imag(i(v.xq.vm))
echo "admittance_re = $&yre" > phase_noise.txt
echo "admittance_im = $&yim" >> phase_noise.txt
noise v(vtia) v.xq.vm lin 1 16.0606meg 16.0606meg
let series = inoise_spectrum
echo "series_noise = $&series" >> phase_noise.txt
noise v(vtia) v.xq.vm lin 1 1k 1k
let flicker = onoise_spectrum
echo "output_1k = $&flicker" >> phase_noise.txt
noise v(vtia) v.xq.vm lin 1 1meg 1meg
let white = onoise_spectrum
echo "output_1meg = $&white" >> phase_noise.txt
.endc
.end
