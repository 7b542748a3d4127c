rawmul_trimdac model bench
* ----------------------------------------------------------------------
* trimdac.sp    DAC output current at code 0, each bit alone, and 63
* ----------------------------------------------------------------------
* The DAC shares L and R with the squarer, whose output conductance takes
* part of its current, so the current is taken where it enters the TIAs,
* with the idle squarer on the nodes.

.include benches/model/refs.inc

* device under test, bits from static sources through 1 kohm
XDAC vdd 0 vddq vssq nwc vc vaq dl dr nb t0 t1 t2 t3 t4 t5 rawmul_trimdac
VT0  s0 0 dc 0
VT1  s1 0 dc 0
VT2  s2 0 dc 0
VT3  s3 0 dc 0
VT4  s4 0 dc 0
VT5  s5 0 dc 0
RT0  s0 t0 1k
RT1  s1 t1 1k
RT2  s2 t2 1k
RT3  s3 t3 1k
RT4  s4 t4 1k
RT5  s5 t5 1k
XSQ  vdd 0 vddq vssq nwc va va va va dl dr rawmul_squarer
VAL  dl tl dc 0
VAR  dr tr dc 0

* load, the two TIAs
XTL  vdd 0 nw tl outl outl nls rawmul_tia
XTR  vdd 0 nw tr outr outr nls rawmul_tia

.control
set wr_singlescale
set wr_vecnames

setplot new
set table = $curplot
compose code values 0 1 2 4 8 16 32 63
let iout = vector(8)
let k = 0
while k < 8
  let value = code[k]
  let bit0 = @vdd@ * (floor(value / 1)  - 2 * floor(value / 2))
  let bit1 = @vdd@ * (floor(value / 2)  - 2 * floor(value / 4))
  let bit2 = @vdd@ * (floor(value / 4)  - 2 * floor(value / 8))
  let bit3 = @vdd@ * (floor(value / 8)  - 2 * floor(value / 16))
  let bit4 = @vdd@ * (floor(value / 16) - 2 * floor(value / 32))
  let bit5 = @vdd@ * (floor(value / 32) - 2 * floor(value / 64))
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  alter vt5 dc = $&bit5
  op
  let point = i(val) - i(var)
  set result = $curplot
  setplot $table
  let iout[k] = {$result}.point
  destroy $result
  let k = k + 1
end
wrdata trimdac.txt code iout
.endc
.end
