RAWMUL front end, pole and headroom block bench
* ----------------------------------------------------------------------
* frontend.sp    Square term, stage poles and Vds margins
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 27
.options num_threads=1

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0.08 vydc=0 yac=1 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
* square term of xp - xn, vX at -80, 0, +80 mV with vY at zero
alter vinx dc = -0.08
op
let dminus = v(xdut.xopen.xp) - v(xdut.xopen.xn)
set p1 = $curplot
alter vinx dc = 0
op
let dzero = v(xdut.xopen.xp) - v(xdut.xopen.xn)
set p2 = $curplot
alter vinx dc = 0.08
op
let dplus = v(xdut.xopen.xp) - v(xdut.xopen.xn)
let slope = (dplus - {$p1}.dminus)/0.16
let curve = (dplus + {$p1}.dminus - 2*{$p2}.dzero)/(2*0.0064)
let square_pct = 100*curve*0.08/slope
echo "xpxn_gain = $&slope"
echo "xpxn_square_pct = $&square_pct"

* stage poles, ac on vY with vX at +80 mV
ac dec 20 100k 20g
let hin  = mag(v(xdut.xopen.yn)/v(ys))
let hpol = mag(v(xdut.xopen.yp)/v(xdut.xopen.yn))
let hadd = mag(v(xdut.xopen.xcore.v2p)/v(xdut.xopen.yp))
let htia = mag((v(xdut.outr) - v(xdut.outl))/v(xdut.xopen.xcore.v2p))
let hbuf = mag((v(outp) - v(outn))/(v(xdut.outr) - v(xdut.outl)))
let lin  = hin[20]/sqrt(2)
let lpol = hpol[20]/sqrt(2)
let ladd = hadd[20]/sqrt(2)
let ltia = htia[20]/sqrt(2)
let lbuf = hbuf[20]/sqrt(2)
meas ac pole_inamp_hz  when hin=lin fall=1
meas ac pole_polinv_hz when hpol=lpol fall=1
meas ac pole_adder_hz  when hadd=ladd fall=1
meas ac pole_tia_hz    when htia=ltia fall=1
meas ac pole_outbuf_hz when hbuf=lbuf fall=1

* Vds margins over vdsat at full scale, both inputs at +80 mV
alter viny dc = 0.08
op
let m_squarer_p = abs(@m.xdut.xopen.xcore.xsq.xmpa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xsq.xmpa1.msky130_fd_pr__pfet_01v8[vdsat])
let m_squarer_n = abs(@m.xdut.xopen.xcore.xsq.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xsq.xmnc1.msky130_fd_pr__nfet_01v8[vdsat])
let m_adder_n = abs(@m.xdut.xopen.xcore.xa1p.xmna1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xa1p.xmna1.msky130_fd_pr__nfet_01v8[vdsat])
let m_adder_p = abs(@m.xdut.xopen.xcore.xa1p.xmpa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xa1p.xmpa1.msky130_fd_pr__pfet_01v8[vdsat])
let m_inamp_n = abs(@m.xdut.xopen.xiny.xmni1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xiny.xmni1.msky130_fd_pr__nfet_01v8[vdsat])
let m_inamp_p = abs(@m.xdut.xopen.xiny.xmpi1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xiny.xmpi1.msky130_fd_pr__pfet_01v8[vdsat])
let m_tia_n = abs(@m.xdut.xopen.xtial.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xtial.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let m_tia_p = abs(@m.xdut.xopen.xtial.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xtial.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let m_sink = abs(@m.xdut.xopen.xtial.xs1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xtial.xs1a.msky130_fd_pr__nfet_01v8[vdsat])
let m_follower = abs(@m.xdut.xopen.xbufp.xf1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xbufp.xf1b.msky130_fd_pr__pfet_01v8[vdsat])
let m_bias_source = abs(@m.xdut.xopen.xbufp.xb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xbufp.xb1.msky130_fd_pr__pfet_01v8[vdsat])
let l_offset = v(xdut.xopen.l) - v(vc)
foreach name m_squarer_p m_squarer_n m_adder_n m_adder_p m_inamp_n m_inamp_p m_tia_n m_tia_p m_sink m_follower m_bias_source l_offset
  let value = 1000*$name
  echo "{$name}_mv = $&value"
end
.endc
.end
