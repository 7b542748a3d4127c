rawmul_squarer model bench
* ----------------------------------------------------------------------
* squarer.sp    Squarer output current into the two TIAs
* ----------------------------------------------------------------------
* Each point drives the four gates with the adder outputs that the
* channel has at one input point, about the idle adders' level. The
* outputs are the current into L less the current into R, each taken
* between the squarer and its TIA, and OUTP - OUTN of the followers,
* which the TIAs reach with the squarer's own common-mode current.

.include benches/model/refs.inc

* device under test
V1P  g1p va dc 0 ac @ac1p@
V1N  g1n va dc 0 ac @ac1n@
V2P  g2p va dc 0 ac @ac2p@
V2N  g2n va dc 0 ac @ac2n@
XSQ  vdd 0 vddq vssq nwc g1p g1n g2p g2n sl sr rawmul_squarer
VAL  sl tl dc 0
VAR  sr tr dc 0

* load, the two TIAs and their followers
XTL  vdd 0 nw tl outl outl nls rawmul_tia
XTR  vdd 0 nw tr outr outr nls rawmul_tia
XBL  vdd 0 outl bl pb rawmul_outbuf
XBR  vdd 0 outr br pb rawmul_outbuf
CBL  bl 0 500f
CBR  br 0 500f

.control
set wr_singlescale
set wr_vecnames

setplot new
set table = $curplot
compose vx values @vx@
compose vy values @vy@
compose d1p values @d1p@
compose d1n values @d1n@
compose d2p values @d2p@
compose d2n values @d2n@
let npoints = length(vx)
let il = vector(npoints)
let ir = vector(npoints)
let vout = vector(npoints)
let k = 0
while k < npoints
  let value = d1p[k]
  alter v1p dc = $&value
  let value = d1n[k]
  alter v1n dc = $&value
  let value = d2p[k]
  alter v2p dc = $&value
  let value = d2n[k]
  alter v2n dc = $&value
  op
  let pointl = i(val)
  let pointr = i(var)
  let pointv = v(br) - v(bl)
  set result = $curplot
  setplot $table
  let il[k] = {$result}.pointl
  let ir[k] = {$result}.pointr
  let vout[k] = {$result}.pointv
  destroy $result
  let k = k + 1
end
let iout = il - ir
wrdata squarer.txt vx vy il ir iout vout

* response to vY at vX = +80 mV
alter v1p dc = @d1p_ac@
alter v1n dc = @d1n_ac@
alter v2p dc = @d2p_ac@
alter v2n dc = @d2n_ac@
ac dec 20 1e6 1e11
let iac = i(val) - i(var)
let re = real(iac)
let im = imag(iac)
wrdata squarer_ac.txt re im
.endc
.end
