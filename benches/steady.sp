steady: whole core kicked at its middle current, then at the neighbours on the side of its steady current
.include benches/xtal.sp
.include benches/harness.sp
.include ip/figxtal.sp
.option method=trap
.param ipreset=100u

xh vdd ibias clk core_harness
ven enp 0 {vdd}
ren enp en 1k
xdut vdd 0 ibias en xdrv xsns clk figxtal
xq xdrv xsns xtal ipreset={ipreset} tkick=100n

.tran 0.1n 1.8u 0 0.1n
.control
set num_threads=1
set polydegree=1
save i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1) v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
alterparam ipreset=130u
reset
run
wrdata steady_middle.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)

* envelope slope of the middle run, computed as the measurement does it
* (four-period windows from 1 us, linear interpolation onto 1024 points each);
* the equilibrium lies on the side it points to, so only that neighbour runs,
* and both run when the slope is too small to tell
let imot = i(v.xq.vm)
set middle = $curplot
setplot new
let fs = 1/(2*pi*sqrt(16.99e-3*5.78e-15))
let width = 4/fs
let tfrom = 1.0e-6
let tlast = {$middle}.time[length({$middle}.time)-1]
let count = floor((tlast + 1e-15 - tfrom)/width)
let grid = tfrom + vector(1024*count)*width/1024
setscale grid
let ymot = interpolate({$middle}.imot)
let wave_cos = ymot*cos(2*pi*fs*grid)
let wave_sin = ymot*sin(2*pi*fs*grid)
let k = 0
let sum_x = 0
let sum_y = 0
let sum_xy = 0
let sum_xx = 0
while k < count
  let first = k*1024
  let part_cos = mean(wave_cos[first,first + 1023])
  let part_sin = mean(wave_sin[first,first + 1023])
  let amplitude = 2*sqrt(part_cos*part_cos + part_sin*part_sin)
  let centre = tfrom + (k + 0.5)*width
  let sum_x = sum_x + centre
  let sum_y = sum_y + amplitude
  let sum_xy = sum_xy + centre*amplitude
  let sum_xx = sum_xx + centre*centre
  let k = k + 1
end
let slope = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x*sum_x)
echo "middle slope $&slope A/s"
let need_low = slope lt 2e-3
let need_high = slope gt -2e-3
set need_low = "$&need_low"
set need_high = "$&need_high"

if $need_low = 1
  alterparam ipreset=60u
  reset
  run
  wrdata steady_low.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)

  * a steady current under the low kick takes one more, lower kick
  let imot = i(v.xq.vm)
  set low = $curplot
  setplot new
  let fs = 1/(2*pi*sqrt(16.99e-3*5.78e-15))
  let width = 4/fs
  let tfrom = 1.0e-6
  let tlast = {$low}.time[length({$low}.time)-1]
  let count = floor((tlast + 1e-15 - tfrom)/width)
  let grid = tfrom + vector(1024*count)*width/1024
  setscale grid
  let ymot = interpolate({$low}.imot)
  let wave_cos = ymot*cos(2*pi*fs*grid)
  let wave_sin = ymot*sin(2*pi*fs*grid)
  let k = 0
  let sum_x = 0
  let sum_y = 0
  let sum_xy = 0
  let sum_xx = 0
  while k < count
    let first = k*1024
    let part_cos = mean(wave_cos[first,first + 1023])
    let part_sin = mean(wave_sin[first,first + 1023])
    let amplitude = 2*sqrt(part_cos*part_cos + part_sin*part_sin)
    let centre = tfrom + (k + 0.5)*width
    let sum_x = sum_x + centre
    let sum_y = sum_y + amplitude
    let sum_xy = sum_xy + centre*amplitude
    let sum_xx = sum_xx + centre*centre
    let k = k + 1
  end
  let slope = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x*sum_x)
  echo "low slope $&slope A/s"
  let need_lowest = slope lt 2e-3
  set need_lowest = "$&need_lowest"
  if $need_lowest = 1
    alterparam ipreset=30u
    reset
    run
    wrdata steady_lowest.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
  end
end
if $need_high = 1
  alterparam ipreset=220u
  reset
  run
  wrdata steady_high.txt i(v.xq.vm) v(clk) i(v.xh.vsup) v(xq.n1)-v(xq.n4) v(xdut.vtia) v(xdut.xcore.xtia.xamp_a) v(xdrv) v(xsns)
end
.endc
.end
