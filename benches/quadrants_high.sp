RAWMUL high-range quadrant bench
* ----------------------------------------------------------------------
* quadrants_high.sp    Four corners in the high-sensitivity range
* ----------------------------------------------------------------------

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0 vydc=0 yac=0 ysin=0 rng=1
.param code=32
.include benches/channel.inc

.control
setplot new
set table = $curplot
let index = vector(7)
let vx = vector(7)
let vy = vector(7)
let vout = vector(7)
compose sx values 0 0.08 (-0.08) (-0.08) 0.08 0.08 (-0.08)
compose sy values 0 0.04 0.04 (-0.04) (-0.04) 0 0

* one operating point a point; the last two give the output that
* follows vX alone, which trim cannot remove
let k = 0
while k < 7
  let vx[k] = sx[k]
  let vy[k] = sy[k]
  let xk = sx[k]
  let yk = sy[k]
  alter vinx dc = $&xk
  alter viny dc = $&yk
  op
  let point = v(outp) - v(outn)
  set result = $curplot
  setplot $table
  let vout[k] = {$result}.point
  destroy $result
  let k = k + 1
end

set wr_singlescale
set wr_vecnames
wrdata quadrants_high.txt vx vy vout
.endc
.end
