RAWMUL channel model bench
* ----------------------------------------------------------------------
* channel.sp    Channel output at the points the model is held to
* ----------------------------------------------------------------------
* benches/model.py puts the rawmul subcircuit ahead of this file.

.param vdd0={vdd} vxdc=0 vydc=0 yac=0 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames

setplot new
set table = $curplot
compose vx values @vx@
compose vy values @vy@
let npoints = length(vx)
let vout = vector(npoints)
let k = 0
while k < npoints
  let xk = vx[k]
  let yk = vy[k]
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
wrdata channel.txt vx vy vout
.endc
.end
