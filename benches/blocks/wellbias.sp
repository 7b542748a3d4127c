rawmul_wellbias block bench
* ------------------------------------------------------------------
* wellbias.sp         Core well bias, start-up and loop bench
* ------------------------------------------------------------------

* corner (tt 1.80 V 27 C, ss 1.71 V -20 C, ff 1.89 V 105 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include spice/rawmul.spice
.options num_threads=1

* supply ramps from zero in 100 ns; the static pins follow it
VDD  vdd  0 dc {vsupply} pwl(0 0 100n {vsupply})
BLOW low  0 v=0
BHI  high 0 v=v(vdd)

* channel with its well loop taken apart at the sense output and every
* other loop closed, inputs at VC through 50 ohm, standard range, code 32
RINX vc x 50
RINY vc y 50
XDUT vdd 0 x y vc low low low low low low high outp outn
+ outl outl outr outr nls nls g gd nwc
+ gp gp gn gn rp rp rn rn pr pr nq nq rawmul_open

* n-well to substrate capacitance of the drawn core, which the schematic
* lacks; Magic puts 0.73 pF between NW and VSS in the extracted core
CNW  nwc 0 0.73p
VPG  gd g dc 0 ac 0
IPG  0 gd dc 0 ac 0
CLN  outn 0 500f
CLP  outp 0 500f

.control
set num_threads=1
* The squarer's rails take up to 4 us to start, and they move the well
* and L and R on the way, so the record runs past them.
tran 1n 6u
let n = length(time)
let nwc = v(nwc)
let vf_nw = nwc[n-1]
let vout = v(outp) - v(outn)
let vf_out = vout[n-1]

* settle after the ramp, 2 mV on the well, 1 mV on OUTP - OUTN
let bad_nw = abs(nwc - vf_nw) gt 2e-3
let bad_out = abs(vout - vf_out) gt 1e-3
let settle_nw_ns = vecmax(time * bad_nw) * 1e9 - 100
let settle_out_ns = vecmax(time * bad_out) * 1e9 - 100
echo "settle_nw_ns = $&settle_nw_ns"
echo "settle_out_ns = $&settle_out_ns"
let vsup = v(vdd)[n-1]
let vdd_minus_nw_v = vsup - vf_nw
let l_minus_vc_mv = 1e3 * (v(xdut.l)[n-1] - v(vc)[n-1])
let r_minus_vc_mv = 1e3 * (v(xdut.r)[n-1] - v(vc)[n-1])
echo "vdd_minus_nw_v = $&vdd_minus_nw_v"
echo "l_minus_vc_mv = $&l_minus_vc_mv"
echo "r_minus_vc_mv = $&r_minus_vc_mv"

* loop gain at the sense output by double injection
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

* where the replica clears the floor, the sense output sits on a rail
* and the loop is open
if loop_gain > 1
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  let phase_margin_deg = 180 + phc
  let unity_mhz = fc / 1e6
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
