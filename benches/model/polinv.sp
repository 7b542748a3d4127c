rawmul_polinv model bench
* ----------------------------------------------------------------------
* polinv.sp    Phase inverter transfer and response
* ----------------------------------------------------------------------

.include benches/model/refs.inc

* device under test, driven as the input amplifier's output
VIN  in vb dc 0 ac 0
XPOL vdd 0 nw in out rawmul_polinv

* load, two adder inputs
XAD1 vdd 0 nwc out vb add1 rawmul_adder
XAD2 vdd 0 nwc out vb add2 rawmul_adder

.control
set wr_singlescale
set wr_vecnames

setplot new
set table = $curplot
compose drive values @inputs@
let npoints = length(drive)
let vout = vector(npoints)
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
wrdata polinv.txt drive vout

alter vin dc = 0
alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata polinv_ac.txt re im
.endc
.end
