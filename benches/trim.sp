RAWMUL offset trim bench
* ----------------------------------------------------------------------
* trim.sp    Offset search over the trim codes, and the trim span
* ----------------------------------------------------------------------
* One run is one mismatch sample; the sample holds across the op points.
* The DAC is linear in its bits, so the output at zero input is found at
* code 0, at each bit alone and at 63. The best code is predicted from
* those, two codes each side are simulated, and full scale is taken at
* the best of them and at the centre code.

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0 vydc=0 yac=0 ysin=0 rng=0
.param code=0
.include benches/channel.inc

.control
option klu
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f trim.txt

setplot new
set table = $curplot
compose basis values 0 1 2 4 8 16 32 63
let zero = vector(8)

* zero input, basis codes
let k = 0
while k < 8
  let code = basis[k]
  alter vcode dc = $&code
  op
  let code = v(code)
  let vx = v(xs) - v(vc)
  let vy = v(ys) - v(vc)
  let vout = v(outp) - v(outn)
  wrdata trim.txt code vx vy vout
  set result = $curplot
  setplot $table
  let zero[k] = {$result}.vout
  destroy $result
  let k = k + 1
end

* predicted output at zero input for every code, lowest code at the minimum
let codes = vector(64)
let predicted = 0 * codes + zero[0]
let k = 0
while k < 6
  let bit = floor(codes / 2^k) - 2 * floor(codes / 2^(k + 1))
  let predicted = predicted + bit * (zero[k + 1] - zero[0])
  let k = k + 1
end
let error = abs(predicted)
let least = vecmin(error)
let best = 63
let k = 63
while k >= 0
  if error[k] <= least
    let best = k
  end
  let k = k - 1
end
echo "predicted best code $&best"

* zero input, two codes each side of the prediction; basis codes are not run twice
let near = vector(5) + best - 2
let nearout = vector(5)
let nearrun = vector(5) * 0
let k = 0
while k < 5
  let code = near[k]
  if (code ge 0) & (code le 63)
    let nearrun[k] = 1
    let inbasis = vecmax(basis eq code)
    if inbasis
      let nearout[k] = 8 * mean((basis eq code) * zero)
    else
      alter vcode dc = $&code
      op
      let code = v(code)
      let vx = v(xs) - v(vc)
      let vy = v(ys) - v(vc)
      let vout = v(outp) - v(outn)
      wrdata trim.txt code vx vy vout
      set result = $curplot
      setplot $table
      let nearout[k] = {$result}.vout
      destroy $result
    end
  end
  let k = k + 1
end

* simulated best, lowest code on a tie
let found = -1
let least = 1e9
let k = 0
while k < 5
  if nearrun[k] & (abs(nearout[k]) lt least)
    let least = abs(nearout[k])
    let found = near[k]
  end
  let k = k + 1
end
echo "simulated best code $&found"

* full scale at the best code and at the centre code
* An operating point taken straight at full scale can fail to converge
* and void the sample, so each one starts at zero input, where every code
* has already converged, and ramps both inputs to 80 mV in 300 ns. The
* slowest loop that the ramp moves, the P rail's, crosses over above
* 2 MHz, so 700 ns of hold settle it.
alter @vinx[pwl] = [ 0 0 300n 0.08 ]
alter @viny[pwl] = [ 0 0 300n 0.08 ]
compose tops values 0 32
let tops[0] = found
let k = 0
while k < 2
  let code = tops[k]
  if (k eq 0) | (found ne 32)
    alter vcode dc = $&code
    tran 5n 1u
    let n = length(time)
    let fvdd = v(vdd)[n-1]
    let fcode = v(code)[n-1]
    let fvx = v(xs)[n-1] - v(vc)[n-1]
    let fvy = v(ys)[n-1] - v(vc)[n-1]
    let fvout = v(outp)[n-1] - v(outn)[n-1]
    set result = $curplot
    setplot new
    set final = $curplot
    * the first vector is the plot's scale, as vdd is in the op rows
    let vdd = {$result}.fvdd
    let code = {$result}.fcode
    let vx = {$result}.fvx
    let vy = {$result}.fvy
    let vout = {$result}.fvout
    wrdata trim.txt code vx vy vout
    setplot $table
    destroy $result
    destroy $final
  end
  let k = k + 1
end
.endc
.end
