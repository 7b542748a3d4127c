RAWMUL linearity budget block bench, core
* ----------------------------------------------------------------------
* linearity.sp    DC nonlinearity of the squarer and of the core
* ----------------------------------------------------------------------
* The two netlists share the sweep sources and nothing else; each has
* its own VC generator, well bias and squarer rails, wired as in the
* channel. Ideal drivers are referenced to a buffered copy of VC,
* because a loop through the generator's own node drives VC towards
* VDD. The squarer and core outputs are their currents into the held L
* and R, written as a voltage across 2.2 kohm, the TIA's Rf. run.py takes
* the dcsweep figure of each file. linearity_channel.sp holds the two
* larger netlists.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 27
.options num_threads=1

.include spice/rawmul.spice

Vdd vdd 0 dc {vdd}
Vlow low 0 dc 0
Vhigh high 0 dc {vdd}

* sweep sources, vX and vY about VC
Vx vx 0 dc 0
Vy vy 0 dc 0

* ----------------------------------------------------------------------
* Squarer alone, ideal v1 and v2 of the adders at unity
* ----------------------------------------------------------------------
* The gates move about a buffered copy of the rail control's VA, the
* idle adders' level, at which the rails set the squarer's current.
XSVC vdd 0 vdd svc rawmul_vcgen
ESVB svb 0 svc 0 1
XSWB vdd 0 svc snw rawmul_wellbias
XSBI vdd 0 vdd svc snb spb snls snls rawmul_bias
XSQB vdd 0 snw svc snb svddq svssq sva rawmul_sqbias
ESVA svab 0 sva 0 1
ES1P s1p svab vol='(v(vx) + v(vy))/2'
ES1N s1n svab vol='-(v(vx) + v(vy))/2'
ES2P s2p svab vol='(v(vx) - v(vy))/2'
ES2N s2n svab vol='-(v(vx) - v(vy))/2'
XSQ  vdd 0 svddq svssq snw s1p s1n s2p s2n sl sr rawmul_squarer
VSL  sl svb dc 0
VSR  sr svb dc 0

* ----------------------------------------------------------------------
* Adders and squarer, ideal xp, xn, yp, yn, L and R held
* ----------------------------------------------------------------------
XCVC vdd 0 vdd cvc rawmul_vcgen
ECVB cvb 0 cvc 0 1
XCWB vdd 0 cvc cnw rawmul_wellbias
XCBI vdd 0 vdd cvc cnb cpb cnls cnls rawmul_bias
XCQB vdd 0 cnw cvc cnb cvddq cvssq cva rawmul_sqbias
ECXP cxp cvb vx 0 1
ECXN cxn cvb vx 0 -1
ECYP cyp cvb vy 0 1
ECYN cyn cvb vy 0 -1
XCORE vdd 0 cvddq cvssq cnw cxp cxn cyp cyn cl cr rawmul_core
VCL  cl cvb dc 0
VCR  cr cvb dc 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f squarer.txt core.txt

* vX from -80 to +80 mV in 20 mV steps, vY in 5 mV steps
let k = 0
while k < 9
  let xk = -0.08 + 0.02*k
  alter vx dc = $&xk
  dc vy -0.08 0.0801 0.005
  let vx = v(vx)
  let vy = v(vy)
  let vout = 2200*(i(vsl) - i(vsr))
  wrdata squarer.txt vx vy vout
  let vout = 2200*(i(vcl) - i(vcr))
  wrdata core.txt vx vy vout
  destroy $curplot
  let k = k + 1
end
echo "netlists = 2"
.endc
.end
