rawmul_inamp model bench
* ----------------------------------------------------------------------
* inamp.sp    Input amplifier transfer in both ranges, and response
* ----------------------------------------------------------------------
* Fields between at signs are filled by benches/model.py.

.include benches/model/refs.inc

* device under test, input through 50 ohm as at the pin
VIN  src vb dc 0 ac 0
RIN  src in 50
VRNG rng 0 dc 0
XIN  vdd 0 nw in out rng rawmul_inamp

* load, the phase inverter and two adder inputs
XPOL vdd 0 nw out outp rawmul_polinv
XAD1 vdd 0 nw out vb add1 rawmul_adder
XAD2 vdd 0 nw out vb add2 rawmul_adder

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
  let range = vector(npoints) * 0 + $level
  let k = 0
  while k < npoints
    let value = drive[k]
    alter vin dc = $&value
    op
    let point = v(out) - v(vb)
    set result = $curplot
    setplot $table
    let vout[k] = {$result}.point
    destroy $result
    let k = k + 1
  end
  wrdata inamp.txt range drive vout
end

* response at zero input, standard range
alter vrng dc = 0
alter vin dc = 0
alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata inamp_ac.txt re im
.endc
.end
