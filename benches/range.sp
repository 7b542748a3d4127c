RAWMUL range ratio bench
* ----------------------------------------------------------------------
* range.sp    Output change over vY of +-40 mV in both ranges
* ----------------------------------------------------------------------

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0.08 vydc=0 yac=0 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
setplot new
set table = $curplot
let index = vector(4)
let range = vector(4)
let vy = vector(4)
let vout = vector(4)
compose sr values 0 0 1 1
compose sy values (-0.04) 0.04 (-0.04) 0.04

let k = 0
while k < 4
  let range[k] = sr[k]
  let vy[k] = sy[k]
  let rk = sr[k]
  let yk = sy[k]
  alter vrsel dc = $&rk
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
wrdata range.txt range vy vout
.endc
.end
