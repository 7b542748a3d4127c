RAWMUL linearity budget block bench
* ----------------------------------------------------------------------
* linearity.sp    DC nonlinearity of four nested netlists
* ----------------------------------------------------------------------
* The four netlists share the sweep sources and nothing else; each has
* its own VC generator and well bias. Ideal drivers are referenced to a
* buffered copy of VC from a second generator, because a loop through
* the generator's own node drives VC towards VDD. The squarer and core
* outputs are their currents into the held L and R, written as a voltage
* across 2.2 kohm, the TIA's Rf. run.py takes the dcsweep figure of each
* file.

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
XSVC vdd 0 snw svc rawmul_vcgen
XSWB vdd 0 svc snw rawmul_wellbias
ESVB svb 0 svc 0 1
ES1P s1p svb vol='(v(vx) + v(vy))/2'
ES1N s1n svb vol='-(v(vx) + v(vy))/2'
ES2P s2p svb vol='(v(vx) - v(vy))/2'
ES2N s2n svb vol='-(v(vx) - v(vy))/2'
XSQ  vdd 0 snw s1p s1n s2p s2n sl sr rawmul_squarer
VSL  sl svb dc 0
VSR  sr svb dc 0

* ----------------------------------------------------------------------
* Adders and squarer, ideal xp, xn, yp, yn, L and R held
* ----------------------------------------------------------------------
XCVC vdd 0 cnw cvc rawmul_vcgen
XCWB vdd 0 cvc cnw rawmul_wellbias
ECVB cvb 0 cvc 0 1
ECXP cxp cvb vx 0 1
ECXN cxn cvb vx 0 -1
ECYP cyp cvb vy 0 1
ECYN cyn cvb vy 0 -1
XCORE vdd 0 cnw cxp cxn cyp cyn cl cr rawmul_core
VCL  cl cvb dc 0
VCR  cr cvb dc 0

* ----------------------------------------------------------------------
* Core to followers, ideal xp, xn, yp, yn, trim code 32
* ----------------------------------------------------------------------
XBVC  vdd 0 bnw bvc rawmul_vcgen
XBWB  vdd 0 bvc bnw rawmul_wellbias
XBREF vdd 0 bnw bref rawmul_vcgen
EBVB  bvb 0 bref 0 1
XBBI  vdd 0 bnw bvc bnb bpb bnls rawmul_bias
EBXP  bxp bvb vx 0 1
EBXN  bxn bvb vx 0 -1
EBYP  byp bvb vy 0 1
EBYN  byn bvb vy 0 -1
XBCO  vdd 0 bnw bxp bxn byp byn bl br rawmul_core
XBDAC vdd 0 bnw bvc bl br bnb low low low low low high rawmul_trimdac
XBTL  vdd 0 bnw bl boutl boutl bnls rawmul_tia
XBTR  vdd 0 bnw br boutr boutr bnls rawmul_tia
XBFN  vdd 0 boutl boutn bpb rawmul_outbuf
XBFP  vdd 0 boutr boutp bpb rawmul_outbuf
CBLN  boutn 0 500f
CBLP  boutp 0 500f

* ----------------------------------------------------------------------
* Whole channel, inputs through 50 ohm stacked on its own VC
* ----------------------------------------------------------------------
EWXS wxs wvc vx 0 1
RWX  wxs wx 50
EWYS wys wvc vy 0 1
RWY  wys wy 50
XCH  vdd 0 wx wy wvc low low low low low low high woutp woutn rawmul
CWLN woutn 0 500f
CWLP woutp 0 500f

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f squarer.txt core.txt backend.txt channel.txt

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
  let vout = v(boutp) - v(boutn)
  wrdata backend.txt vx vy vout
  let vout = v(woutp) - v(woutn)
  wrdata channel.txt vx vy vout
  destroy $curplot
  let k = k + 1
end
echo "netlists = 4"
.endc
.end
