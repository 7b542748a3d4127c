rawmul_tia block bench
* ------------------------------------------------------------------
* tia.sp              TIA loop, level shift and bandwidth bench
* ------------------------------------------------------------------

* corner (tt 1.80 V 27 C, ss 1.71 V -20 C, ff 1.89 V 105 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include spice/rawmul_tia.spice
.include spice/rawmul_outbuf.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_vcgen.spice
.include spice/rawmul_wellbias.spice
.include spice/rawmul_sqbias.spice
.include spice/rawmul_squarer.spice
.options num_threads=1

* supplies, TIA on its own rail for the power figure
VDD  vdd  0 {vsupply}
VDDT vddt 0 {vsupply}

* artificial ground, the channel's own block
XVC  vdd 0 nw vc rawmul_vcgen
Vnw  nw vdd dc 0

* bias, and the squarer's L side as the load on IN: the whole squarer on
* its rail control and the core's well, gates at the adders' idle level
* VA, R held at VC
XBIAS vdd 0 nw vc nb pb nls nls rawmul_bias
XWB   vdd 0 vc nwq rawmul_wellbias
XSQB  vdd 0 nwq vc nb vddq vssq va rawmul_sqbias
EVA   vab 0 va 0 1
EVC   vcb 0 vc 0 1
XSQ   vdd 0 vddq vssq nwq vab vab vab vab in rq rawmul_squarer
VRQ   rq vcb dc 0
CDAC in 0 20f

* device under test, loop broken between OUT and FB
XTIA vddt 0 nw in out fb nls rawmul_tia
VLB  fb out dc 0 ac 0
ILB  0 fb dc 0 ac 0
IIN  0 in dc 0 ac 0
XBUF vdd 0 out outp pb rawmul_outbuf
CL   outp 0 500f

.control
set num_threads=1
op
let delta_ls_v = v(vc) - v(out)
let in_offset_mv = 1000 * (v(in) - v(vc))
let itia = -i(vddt)
let vsup = v(vdd)
let power_mw = 2 * 1000 * itia * vsup
echo "delta_ls_v = $&delta_ls_v"
echo "in_offset_mv = $&in_offset_mv"
let itia_ua = 1e6 * itia
echo "tia_current_ua = $&itia_ua"
echo "power_mw = $&power_mw"

dc iin -134e-6 134e-6 134e-6
let dvin = 1000 * (v(in) - v(vc))
let in_excursion_mv = vecmax(abs(dvin))
echo "in_excursion_mv = $&in_excursion_mv"
let swing_mv = 1000 * (v(out)[0] - v(out)[2]) / 2
echo "out_swing_mv = $&swing_mv"

alter vlb acmag = 1
ac dec 40 1e4 1e11
alter vlb acmag = 0
alter ilb acmag = 1
ac dec 40 1e4 1e11
let tv = -ac1.v(out) / ac1.v(fb)
let ti = ac2.i(vlb) / (1 - ac2.i(vlb))
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = abs(tloop)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
let loop_gain = tmag[0]
echo "loop_gain = $&loop_gain"
meas ac fc when tdb = 0 fall = 1
meas ac phc find tph at = fc
let phase_margin_deg = 180 + phc
let unity_mhz = fc / 1e6
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

alter ilb acmag = 0
alter iin acmag = 1
ac dec 40 1e4 1e11
let zt = db(v(out))
let z0 = zt[0]
let zlow = z0 - 3
meas ac f3 when zt = zlow fall = 1
let bw_mhz = f3 / 1e6
let rt_ohm = abs(v(out)[0])
echo "transimpedance_ohm = $&rt_ohm"
echo "bw_mhz = $&bw_mhz"
let zpk = vecmax(zt) - z0
echo "peaking_db = $&zpk"
.endc
.end
