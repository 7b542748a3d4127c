RAWMUL linearity budget block bench, channel
* ----------------------------------------------------------------------
* linearity_channel.sp    DC nonlinearity from the core to the output
* ----------------------------------------------------------------------
* The core to the followers with ideal xp, xn, yp and yn, and the whole
* channel, as in linearity.sp. Every DC point of these netlists falls
* back to gmin stepping, so this bench takes about half an hour a corner.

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
* Core to followers, ideal xp, xn, yp, yn, trim code 32
* ----------------------------------------------------------------------
XBVC  vdd 0 vdd bvc rawmul_vcgen
XBREF vdd 0 vdd bref rawmul_vcgen
EBVB  bvb 0 bref 0 1
XBWB  vdd 0 bvc bnw rawmul_wellbias
XBBI  vdd 0 vdd bvc bnb bpb bnls bnls rawmul_bias
XBQB  vdd 0 bnw bvc bnb bvddq bvssq bva rawmul_sqbias
EBXP  bxp bvb vx 0 1
EBXN  bxn bvb vx 0 -1
EBYP  byp bvb vy 0 1
EBYN  byn bvb vy 0 -1
XBCO  vdd 0 bvddq bvssq bnw bxp bxn byp byn bl br rawmul_core
XBDAC vdd 0 bvddq bvssq bnw bvc bva bl br bnb low low low low low high rawmul_trimdac
XBTL  vdd 0 vdd bl boutl boutl bnls rawmul_tia
XBTR  vdd 0 vdd br boutr boutr bnls rawmul_tia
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
shell rm -f backend.txt channel.txt

* vX from -80 to +80 mV in 20 mV steps, vY in 5 mV steps
let k = 0
while k < 9
  let xk = -0.08 + 0.02*k
  alter vx dc = $&xk
  dc vy -0.08 0.0801 0.005
  let vx = v(vx)
  let vy = v(vy)
  let vout = v(boutp) - v(boutn)
  wrdata backend.txt vx vy vout
  let vout = v(woutp) - v(woutn)
  wrdata channel.txt vx vy vout
  destroy $curplot
  let k = k + 1
end
echo "netlists = 2"
.endc
.end
