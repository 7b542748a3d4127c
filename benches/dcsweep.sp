RAWMUL DC nonlinearity bench
* ----------------------------------------------------------------------
* dcsweep.sp    vY swept at nine steps of vX
* ----------------------------------------------------------------------
* Each vY sweep is a slow ramp of 80 mV/us from -90 to +90 mV after 1 us
* at -90 mV, read on the 5 mV grid from -80 to +80 mV, so the ramp's
* start is 125 ns behind the first point. A DC sweep of the channel falls back to gmin stepping
* at every point and took up to an hour at ss cold; the ramp is 300
* times slower than the channel's slowest loop, and it lags the input by
* about 0.2 mV, which moves no slope.

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0 vydc=-0.09 yac=0 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f dcsweep.txt
alter @viny[pwl] = [ 0 -0.09 1u -0.09 3.25u 0.09 ]

* vX from -80 to +80 mV in 20 mV steps
let k = 0
while k < 9
  let xk = -0.08 + 0.02*k
  alter vinx dc = $&xk
  tran 62.5n 3.125u 1.125u 2n
  linearize
  let vx = v(xs) - v(vc)
  let vy = v(ys) - v(vc)
  let vout = v(outp) - v(outn)
  wrdata dcsweep.txt vx vy vout
  destroy $curplot
  let k = k + 1
end
.endc
.end
