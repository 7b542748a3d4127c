RAWMUL core current-mode DC nonlinearity bench
* ----------------------------------------------------------------------
* core.sp    Adders and squarer, ideal drivers, L and R held at VC
* ----------------------------------------------------------------------
* The drivers are ideal copies of the front end at unity: xp = VC + vx,
* xn = VC - vx, and likewise for y. They are referenced to a buffered
* copy of VC, because a loop through the generator's own node drives VC
* towards VDD. vout is the core's output current into the held L and R,
* written as a voltage across 2.2 kohm, the TIA's Rf. The core's well
* comes from the channel's well bias and its squarer rails from the
* channel's rail control, and VC's generator keeps its own well on VDD,
* as in the channel.

.include spice/rawmul_vcgen.spice
.include spice/rawmul_core.spice
.include spice/rawmul_wellbias.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_sqbias.spice
.param vdd0={vdd}

Vdd vdd 0 dc {vdd}
XVC vdd 0 vdd vc rawmul_vcgen
XWB vdd 0 vc nw rawmul_wellbias
XBIAS vdd 0 vdd vc nb pb nls nls rawmul_bias
XSQB vdd 0 nw vc nb vddq vssq va rawmul_sqbias
Evcb vcb 0 vc 0 1

* sweep sources
Vx vx 0 dc 0
Vy vy 0 dc 0
Exp xp vcb vx 0 1
Exn xn vcb vx 0 -1
Eyp yp vcb vy 0 1
Eyn yn vcb vy 0 -1

* core under test, L and R held at VC
XCORE vdd 0 vddq vssq nw xp xn yp yn l r rawmul_core
Vl l vcb dc 0
Vr r vcb dc 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f dcsweep.txt

* vX from -80 to +80 mV in 20 mV steps
let k = 0
while k < 9
  let xk = -0.08 + 0.02*k
  alter vx dc = $&xk
  dc vy -0.08 0.0801 0.005
  let vx = v(vx)
  let vy = v(vy)
  let vout = 2200*(i(vl) - i(vr))
  wrdata dcsweep.txt vx vy vout
  destroy $curplot
  let k = k + 1
end
.endc
.end
