rawmul_bias block bench
* ------------------------------------------------------------------
* bias.sp             Bias currents, replica errors and start-up bench
* ------------------------------------------------------------------

* corner (tt 1.80 V 27 C, ss 1.71 V -20 C, ff 1.89 V 105 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include spice/rawmul_tia.spice
.include spice/rawmul_outbuf.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_vcgen.spice
.include spice/rawmul_sqbias.spice
.options num_threads=1

* supplies ramp from zero in 100 ns, each block on its own rail
VDD  vdd  0 pwl(0 0 100n {vsupply})
VDDB vddb 0 pwl(0 0 100n {vsupply})
VDDT vddt 0 pwl(0 0 100n {vsupply})
VDDR vddr 0 pwl(0 0 100n {vsupply})
VDDS vdds 0 pwl(0 0 100n {vsupply})

* artificial ground, the channel's own block
XVC  vddr 0 nw vc rawmul_vcgen
Vnw  nw vddr dc 0

* device under test; NB drives the trim DAC's ten W=2 L=2 servo tails
* and the rail control's low-pass, which sits on a rail of its own
XBIAS vddb 0 nw vc nb pb nls nls rawmul_bias
XDAC1  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC2  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC3  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC4  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC5  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC6  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC7  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC8  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC9  dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC10 dd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSQB  vdds 0 vdds vc nb vddq vssq va rawmul_sqbias
VDD2  dd 0 0.9

* real sink and bias loads: two TIAs with IN at VC and OUT at the shifted level
ETIN  tin  0 vc 0 1
ETOUT tout 0 vol 0 1
EVOL  vol  0 vol_src 0 1
BVOL  vol_src 0 v = v(vc) - (v(vdd) - v(vc)) / 2.5
XTIA1 vddt 0 nw tin tout tout nls rawmul_tia
XTIA2 vddt 0 nw tin tout tout nls rawmul_tia

* RLS copy from VDD to VC, for the reference current
XRC1 vdd rc1 0 rawmul_bias_string
XRC2 rc1 rc2 0 rawmul_bias_string
XRC3 rc2 rc3 0 rawmul_bias_string
XRC4 rc3 rc4 0 rawmul_bias_string
XRC5 rc4 rcm 0 rawmul_bias_string
VRC  rcm rcv 0
ERC  rcv 0 vc 0 1

* two followers at the TIA output level
EBIN bin 0 vol 0 1
XBUF1 vddb 0 bin bout1 pb rawmul_outbuf
XBUF2 vddb 0 bin bout2 pb rawmul_outbuf
CL1  bout1 0 500f
CL2  bout2 0 500f

.save v(nls) v(pb) v(nb) v(vc) v(vdd) i(vrc) i(vddr) i(vddb)
.save @m.xbias.xnbd.msky130_fd_pr__nfet_01v8[id]
.save @m.xtia1.xs1a.msky130_fd_pr__nfet_01v8[id]
.save @m.xbuf1.xb1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xpbd1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xpbd2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
* NB settles through the rail control's low-pass, about 2.3 us at tt, so
* the record runs well past it
tran 0.5n 8u
let n = length(time)
let vf_nls = v(nls)[n-1]
let vf_pb = v(pb)[n-1]
let vf_nb = v(nb)[n-1]
let vf_vc = v(vc)[n-1]
let tol = 2e-3
let e1 = abs(v(nls) - vf_nls) gt tol
let e2 = abs(v(pb) - vf_pb) gt tol
let e3 = abs(v(nb) - vf_nb) gt tol
let e4 = abs(v(vc) - vf_vc) gt tol
let bad = (e1 + e2 + e3 + e4) gt 0
let tset = vecmax(time * bad)
let settle_ns = tset * 1e9 - 100
echo "settle_ns = $&settle_ns"

* final values, taken at the end of the transient
let inb = @m.xbias.xnbd.msky130_fd_pr__nfet_01v8[id][n-1]
let nb_current_ua = 1e6 * inb
echo "nb_current_ua = $&nb_current_ua"
let irls = i(vrc)[n-1]
let isink = 7 * @m.xtia1.xs1a.msky130_fd_pr__nfet_01v8[id][n-1]
let sink_error_pct = 100 * (isink - irls) / irls
let irls_ua = 1e6 * irls
echo "rls_current_ua = $&irls_ua"
echo "sink_error_pct = $&sink_error_pct"

* follower current against nine units
* The follower's nine unit stacks want one unit each, the current of one
* PB diode copy. Its 13 source copies make up for their low Vsd.
let iunit = -i(vddr)[n-1] / 8
let ifol = 13 * abs(@m.xbuf1.xb1.msky130_fd_pr__pfet_01v8[id][n-1])
let ipb = abs(@m.xbias.xpbd1.msky130_fd_pr__pfet_01v8[id][n-1]) + abs(@m.xbias.xpbd2.msky130_fd_pr__pfet_01v8[id][n-1])
let pb_error_pct = 100 * (ifol - 4.5 * ipb) / (4.5 * ipb)
let iunit_ua = 1e6 * iunit
echo "unit_current_ua = $&iunit_ua"
echo "pb_error_pct = $&pb_error_pct"
let follower_current_ua = 1e6 * ifol
echo "follower_current_ua = $&follower_current_ua"
let ibias = -i(vddb)[n-1] - 2 * ifol
let bias_current_ua = 1e6 * ibias
echo "bias_current_ua = $&bias_current_ua"
let nls_v = vf_nls
let pb_v = vf_pb
let nb_v = vf_nb
echo "nls_v = $&nls_v"
echo "pb_v = $&pb_v"
echo "nb_v = $&nb_v"
.endc
.end
