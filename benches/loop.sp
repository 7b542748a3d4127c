RAWMUL transimpedance loop bench
* ----------------------------------------------------------------------
* loop.sp    Loop gain of both TIAs by double injection
* ----------------------------------------------------------------------
* The channel is built here from its blocks, as in rawmul, with each
* TIA's OUT and FB joined through a zero-valued voltage source and a
* zero-valued current source. Middlebrook's double injection then gives
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(OUT)/v(FB) under voltage
* injection and Ti = i(into OUT side)/i(into FB side) under current
* injection. Both inputs at +80 mV, the full-scale operating point.

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0.08 vydc=0.08 yac=0 ysin=0 rng=0

Vdd vdd 0 dc {vdd}
Vinx xs vc dc {vxdc}
Rinx xs x 50
Viny ys vc dc {vydc}
Riny ys y 50
Vlow low 0 dc 0
Vhigh high 0 dc {vdd}

XVC   vdd 0 nw vc rawmul_vcgen
Vnw   nw vdd dc 0
XBIAS vdd 0 nw vc nb pb nls rawmul_bias
XINX  vdd 0 nw x xn rawmul_inamp
XINY  vdd 0 nw y yn low rawmul_inamp_range
XPOLX vdd 0 nw xn xp rawmul_polinv
XPOLY vdd 0 nw yn yp rawmul_polinv
XCORE vdd 0 nw xp xn yp yn l r rawmul_core
XDAC  vdd 0 nw vc l r nb low low low low low high rawmul_trimdac
XTIAL vdd 0 nw l outl fbl nls rawmul_tia
XTIAR vdd 0 nw r outr fbr nls rawmul_tia
XBUFN vdd 0 outl outn pb rawmul_outbuf
XBUFP vdd 0 outr outp pb rawmul_outbuf
Cloadp outp 0 500f
Cloadn outn 0 500f

* loop breaks, FB is the + side of each voltage probe
Vprl fbl outl dc 0 ac 0
Iprl 0 outl dc 0 ac 0
Vprr fbr outr dc 0 ac 0
Ipry 0 outr dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* L loop, voltage then current injection
alter @vprl[acmag] = 1
ac dec 20 10k 20g
let tvl = -v(outl)/v(fbl)
set vl = $curplot
alter @vprl[acmag] = 0
alter @iprl[acmag] = 1
ac dec 20 10k 20g
let intofb = -i(vprl)
let til = (1 - intofb)/intofb
set il = $curplot
alter @iprl[acmag] = 0

* R loop
alter @vprr[acmag] = 1
ac dec 20 10k 20g
let tvr = -v(outr)/v(fbr)
set vr = $curplot
alter @vprr[acmag] = 0
alter @ipry[acmag] = 1
ac dec 20 10k 20g
let intofb = -i(vprr)
let tir = (1 - intofb)/intofb
set ir = $curplot

let tl = ({$vl}.tvl*{$il}.til - 1)/({$vl}.tvl + {$il}.til + 2)
let tr = ({$vr}.tvr*{$ir}.tir - 1)/({$vr}.tvr + {$ir}.tir + 2)
let freq = real(frequency)
let re_l = real(tl)
let im_l = imag(tl)
let re_r = real(tr)
let im_r = imag(tr)
wrdata loop.txt freq re_l im_l re_r im_r
.endc
.end
