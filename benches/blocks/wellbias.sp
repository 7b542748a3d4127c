rawmul_wellbias block bench
* ------------------------------------------------------------------
* wellbias.sp         N-well bias level, start-up and loop bench
* ------------------------------------------------------------------

* corner (tt 1.80 V 27 C, ss 1.71 V -20 C, ff 1.89 V 105 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include spice/rawmul.spice
.options num_threads=1

* supplies ramp from zero in 100 ns, the well bias on its own rail
VDD  vdd  0 dc {vsupply} pwl(0 0 100n {vsupply})
VDDW vddw 0 dc {vsupply} pwl(0 0 100n {vsupply})
VLOW low  0 0
VHI  high 0 dc {vsupply} pwl(0 0 100n {vsupply})

* device under test
* These are the two instances of rawmul_wellbias, taken apart at G so
* that the loop can be opened there by double injection. VNW carries
* every junction current of the wells that NW reaches.
XSENSE vddw 0 vc nw g rawmul_wellbias_sense
XDRIVE vddw 0 gd nwd rawmul_wellbias_drive
VPG    gd g dc 0 ac 0
IPG    0 gd dc 0 ac 0
VNW    nwd nw 0

* channel on NW, inputs at VC through 50 ohm, standard range, code 32
XVC   vdd 0 nw vc rawmul_vcgen
XBIAS vdd 0 nw vc nb pb nls nls rawmul_bias
RINX  vc x 50
RINY  vc y 50
XINX  vdd 0 nw x xn low rawmul_inamp
XINY  vdd 0 nw y yn low rawmul_inamp
XPOLX vdd 0 nw xn xp rawmul_polinv
XPOLY vdd 0 nw yn yp rawmul_polinv
XCORE vdd 0 nw xp xn yp yn l r rawmul_core
XDAC  vdd 0 nw vc l r nb low low low low low high rawmul_trimdac
XTIAL vdd 0 nw l outl outl nls rawmul_tia
XTIAR vdd 0 nw r outr outr nls rawmul_tia
XBUFN vdd 0 outl outn pb rawmul_outbuf
XBUFP vdd 0 outr outp pb rawmul_outbuf
CLN   outn 0 500f
CLP   outp 0 500f

* n-well to substrate capacitance, absent from the device models
* The PMOS on NW total 3.0 mm of width (vcgen 128, bias 192, inamps 524,
* polinvs 256, core 1536, TIAs 320 and this block 32 um). Their active
* area, W * 0.15 um plus AD and AS, is about 2200 um^2. The wells are
* taken as twice that for enclosure and taps, at the 120 aF/um^2 of the
* kit's Magic extraction rules, so 0.52 pF, rounded up to 0.6 pF.
CNW   nw 0 0.6p

* replica and floor copies for the figures, held at a copy of VC
EVC   vcc 0 vc 0 1
XRP1  rpd vc rpm nw sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP2  rpm vc vdd nw sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
VRP   rpd vcc 0
XFLC  vcc flc rawmul_wellbias_floor
VFL   flc 0 0

.save v(vdd) v(nw) v(vc) v(outp) v(outn) v(g)
.save v(gd) i(vddw) i(vnw) i(vrp) i(vfl) i(vpg)

.control
set num_threads=1
tran 1n 3u
let n = length(time)
let vf_nw = v(nw)[n-1]
let vf_vc = v(vc)[n-1]
let vout = v(outp) - v(outn)
let vf_out = vout[n-1]

* settle after the ramp, 2 mV on NW and VC, 1 mV on OUTP - OUTN
let bad_nw = abs(v(nw) - vf_nw) gt 2e-3
let bad_vc = abs(v(vc) - vf_vc) gt 2e-3
let bad_out = abs(vout - vf_out) gt 1e-3
let settle_nw_ns = vecmax(time * bad_nw) * 1e9 - 100
let settle_vc_ns = vecmax(time * bad_vc) * 1e9 - 100
let settle_out_ns = vecmax(time * bad_out) * 1e9 - 100
let bad = (bad_nw + bad_vc + bad_out) gt 0
let settle_ns = vecmax(time * bad) * 1e9 - 100
echo "settle_ns = $&settle_ns"
echo "settle_nw_ns = $&settle_nw_ns"
echo "settle_vc_ns = $&settle_vc_ns"
echo "settle_out_ns = $&settle_out_ns"

* final values, taken at the end of the transient
* The wells' current is printed as a magnitude, because forward-biased
* wells return it out of NW. Taken from the transient, it also holds the
* displacement current of nodes that are still settling.
let vsup = v(vdd)[n-1]
set supply_value = $&vsup
let vdd_minus_nw_v = vsup - vf_nw
let nw_current_ua = 1e6 * abs(i(vnw)[n-1])
let replica_current_ua = 1e6 * i(vrp)[n-1]
let floor_current_ua = 1e6 * i(vfl)[n-1]
let supply_current_ua = -1e6 * i(vddw)[n-1]
let vc_v = vf_vc
let g_v = v(g)[n-1]
echo "vdd_minus_nw_v = $&vdd_minus_nw_v"
echo "nw_current_ua = $&nw_current_ua"
echo "replica_current_ua = $&replica_current_ua"
echo "floor_current_ua = $&floor_current_ua"
echo "supply_current_ua = $&supply_current_ua"
echo "vc_v = $&vc_v"
echo "g_v = $&g_v"

* loop gain at G by double injection, at the supply's DC value
alter vpg acmag = 1
ac dec 20 1e3 1e10
let tv = -v(g) / v(gd)
set voltplot = $curplot
alter vpg acmag = 0
alter ipg acmag = 1
ac dec 20 1e3 1e10
let ti = i(vpg) / (1 - i(vpg))
let tloop = ({$voltplot}.tv * ti - 1) / ({$voltplot}.tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
let loop_gain = abs(tloop[0])
echo "loop_gain = $&loop_gain"

* where the replica clears the floor, G sits on a rail and the loop is open
if loop_gain > 1
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  let phase_margin_deg = 180 + phc
  let unity_mhz = fc / 1e6
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
  meas ac f180 when tph = -180 fall = 1
  meas ac g180 find tdb at = f180
  let gain_margin_db = -g180
  echo "gain_margin_db = $&gain_margin_db"
end

* clamp, G forced to a rail through the probe
alter vpg dc = $supply_value
op
let clamp_v = v(vdd) - v(nw)
let clamp_nw_current_ua = 1e6 * abs(i(vnw))
echo "clamp_v = $&clamp_v"
echo "clamp_nw_current_ua = $&clamp_nw_current_ua"
.endc
.end
