rawmul_adder model bench
* ----------------------------------------------------------------------
* adder.sp    Adder output at the four input signs, and response
* ----------------------------------------------------------------------
* The inputs take the full-scale swing of the front end at each sign, as
* the adders do at the channel's four quadrant points. The output is
* taken about va, the idle adders' level.

.include benches/model/refs.inc

* device under test
VINA a vb dc 0
VINB b vb dc 0 ac 0
XADD vdd 0 nwc a b out rawmul_adder

* load, one squarer input, the other squarer inputs and L, R at VC
XSQ  vdd 0 vddq vssq nwc out va va va sl sr rawmul_squarer
VSL  sl vb dc 0
VSR  sr vb dc 0

.control
set wr_singlescale
set wr_vecnames

setplot new
set table = $curplot
compose ina values @ina@
compose inb values @inb@
let npoints = length(ina)
let vout = vector(npoints)
let k = 0
while k < npoints
  let ak = ina[k]
  let bk = inb[k]
  alter vina dc = $&ak
  alter vinb dc = $&bk
  op
  let point = v(out) - v(va)
  set result = $curplot
  setplot $table
  let vout[k] = {$result}.point
  destroy $result
  let k = k + 1
end
wrdata adder.txt ina inb vout

* response to B with A at the full-scale swing of its sign at vX = +80 mV
alter vina dc = @va_ac@
alter vinb dc = 0
alter vinb acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata adder_ac.txt re im
.endc
.end
