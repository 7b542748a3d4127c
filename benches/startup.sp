RAWMUL start-up bench
* ----------------------------------------------------------------------
* startup.sp    VDD ramps from zero in 100 ns, codes 0 and 63
* ----------------------------------------------------------------------
* The trim DAC's output is largest at the end codes, so the start-up is
* run at both, and each record is settled against the operating point of
* its own code.

.include spice/rawmul.spice
.param vdd0=0 vxdc=0 vydc=0 yac=0 ysin=0 rng=0
.param code=0
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames

* start-up at each end code
compose ends values 0 63
let k = 0
while k < 2
  let setting = ends[k]
  alter vcode dc = $&setting
  tran 0.5n 5u 0 1n
  let vc = v(vc)
  let vout = v(outp) - v(outn)
  if k = 0
    wrdata startup_0.txt vc vout
  else
    wrdata startup_63.txt vc vout
  end
  destroy $curplot
  let k = k + 1
end

* operating points at each end code, zero input and full scale
setplot new
set table = $curplot
let code = vector(4)
let vx = vector(4)
let vy = vector(4)
let vc = vector(4)
let vout = vector(4)
let k = 0
while k < 4
  let point = floor(k / 2)
  let setting = 63 * point
  let level = 0.08 * (k - 2 * point)
  let code[k] = setting
  let vx[k] = level
  let vy[k] = level
  alter vcode dc = $&setting
  alter vinx dc = $&level
  alter viny dc = $&level
  op
  let common = v(vc)
  let differential = v(outp) - v(outn)
  set result = $curplot
  setplot $table
  let vc[k] = {$result}.common
  let vout[k] = {$result}.differential
  destroy $result
  let k = k + 1
end
wrdata startup_fs.txt code vx vy vc vout
.endc
.end
