rawmul_inamp and rawmul_inamp_range model bench
* ----------------------------------------------------------------------
* inamp.sp    Input amplifier transfers, both ranges of Y, response
* ----------------------------------------------------------------------
* Fields between at signs are filled by benches/model.py.

.include benches/model/refs.inc

* devices under test, Y and X amplifiers, inputs through 50 ohm as at the pins
VIN  src vb dc 0 ac 0
RIN  src in 50
RINX src inx 50
VRNG rng 0 dc 0
XIN  vdd 0 nw in out rng rawmul_inamp_range
XINX vdd 0 nw inx outx rawmul_inamp

* loads, the phase inverter and two adder inputs each
XPOL vdd 0 nw out outp rawmul_polinv
XAD1 vdd 0 nwc out vb add1 rawmul_adder
XAD2 vdd 0 nwc out vb add2 rawmul_adder
XPOLX vdd 0 nw outx outpx rawmul_polinv
XAD1X vdd 0 nwc outx vb add1x rawmul_adder
XAD2X vdd 0 nwc outx vb add2x rawmul_adder

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f inamp.txt

* standard range, then high range
foreach level 0 @vdd@
  alter vrng dc = $level
  setplot new
  set table = $curplot
  compose drive values @inputs@
  let npoints = length(drive)
  let vout = vector(npoints)
  let voutx = vector(npoints)
  let range = vector(npoints) * 0 + $level
  let k = 0
  while k < npoints
    let value = drive[k]
    alter vin dc = $&value
    op
    let point = v(out) - v(vb)
    let pointx = v(outx) - v(vb)
    set result = $curplot
    setplot $table
    let vout[k] = {$result}.point
    let voutx[k] = {$result}.pointx
    destroy $result
    let k = k + 1
  end
  wrdata inamp.txt range drive vout voutx
end

* response of the Y amplifier at zero input, standard range
alter vrng dc = 0
alter vin dc = 0
alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata inamp_ac.txt re im
.endc
.end
