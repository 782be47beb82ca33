phase_noise: loop noise at the crystal for a leeson estimate
.include benches/xtal.sp
.include benches/harness.sp
.include benches/openloop.sp

Xh vdd ibias clk core_harness
Ven enp 0 {vdd}
Ren enp en 1k
Xc vdd ibias en clk vtia qd qdb qdi qdbi xdrv xsns core_open
Vqd qdi 0 dc {vdd/2} pulse(0 {vdd} 0 0.3n 0.3n 30.83n 62.26n)
Vqdb qdbi 0 dc {vdd/2} pulse({vdd} 0 0 0.3n 0.3n 30.83n 62.26n)

* base-tone branch with a probe source, overtone branch and c0
Xpa xdrv pa xtal_pin
Xpb xsns pb xtal_pin
C0 pa pb 1.65p
Rn pa n1 6.14
Vser n1 n2 dc 0 ac 1
Ln n2 n3 16.99m
Cn n3 pb 5.78f
R3 pa m1 52.33
L3 m1 m2 22.05m
C3 m2 pb 0.5f

.control
set num_threads=1
tran 0.1n 3u
wrdata phase_noise_drive.txt v(xdrv)
ac lin 1 16.0606meg 16.0606meg
let yre = -real(i(vser))
let yim = -imag(i(vser))
echo "admittance_re = $&yre" > phase_noise.txt
echo "admittance_im = $&yim" >> phase_noise.txt
noise v(vtia) vser lin 1 16.0606meg 16.0606meg
let series = inoise_spectrum
echo "series_noise = $&series" >> phase_noise.txt
noise v(vtia) vser lin 1 1k 1k
let flicker = onoise_spectrum
echo "output_1k = $&flicker" >> phase_noise.txt
noise v(vtia) vser lin 1 1meg 1meg
let white = onoise_spectrum
echo "output_1meg = $&white" >> phase_noise.txt
.endc
.end
