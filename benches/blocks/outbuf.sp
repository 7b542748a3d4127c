rawmul_outbuf block bench
* ------------------------------------------------------------------
* outbuf.sp           Follower pole, bias headroom and current bench
* ------------------------------------------------------------------

* corner (tt 1.80 V 27 C, ss 1.71 V -20 C, ff 1.89 V 105 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include spice/rawmul_outbuf.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_vcgen.spice
.options num_threads=1

VDD  vdd  0 {vsupply}
VDDB vddb 0 {vsupply}

* artificial ground, the channel's own block
XVC  vdd 0 nw vc rawmul_vcgen
Vnw  nw vdd dc 0
XBIAS vdd 0 nw vc nb pb nls nls rawmul_bias

* TIA output stand-in at VC - delta_ls, delta_ls = (Rf/RLS)(VDD - VC);
* the peak below adds 115 mV, half the TIA's full-scale swing
.param rf_over_rls = 0.4
BLS  ls 0 v = v(vc) - {rf_over_rls}*(v(vdd) - v(vc))
VIN  in ls dc 0 ac 1
XBUF vddb 0 in out pb rawmul_outbuf
CL   out 0 500f

.control
set num_threads=1
op
let vsup = v(vdd)
let ibuf = -i(vddb)
let current_ua = 1e6 * ibuf
let both_ma = 2e3 * ibuf
let vsg_v = v(out) - v(in)
let vdd_vc = vsup - v(vc)
let out_below_vdd = vsup - v(out)
echo "current_ua = $&current_ua"
echo "both_ma = $&both_ma"
echo "vsg_v = $&vsg_v"
echo "vdd_minus_vc_v = $&vdd_vc"
echo "out_below_vdd_v = $&out_below_vdd"

ac dec 40 1e6 1e11
let g = db(v(out))
let g0 = g[0]
let glow = g0 - 3
meas ac fp when g = glow fall = 1
let pole_mhz = fp / 1e6
let gain_lf = abs(v(out)[0])
echo "gain_lf = $&gain_lf"
echo "pole_mhz = $&pole_mhz"

alter vin dc = 0.115
op
let vsd = 1000 * (v(vdd) - v(out))
let vdsat = abs(@m.xbuf.xb1.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_margin_mv = vsd - 1000 * vdsat
let ipk = -1e6 * i(vddb)
echo "peak_vsd_mv = $&vsd"
echo "vsd_margin_mv = $&vsd_margin_mv"
echo "peak_current_ua = $&ipk"
.endc
.end
