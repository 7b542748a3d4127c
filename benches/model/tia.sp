rawmul_tia model bench
* ----------------------------------------------------------------------
* tia.sp    Transimpedance over the full-scale current, and response
* ----------------------------------------------------------------------
* The input is fed by an ideal current alone, because the squarer bench
* measures the current that reaches the TIA, after the squarer's own
* output conductance and capacitance.

.include benches/model/refs.inc

* device under test
IIN  0 in dc 0 ac 0
XTIA vdd 0 nw in out out nls rawmul_tia

* load, the follower
XBUF vdd 0 out bo pb rawmul_outbuf
CBO  bo 0 500f

.control
set wr_singlescale
set wr_vecnames

dc iin @iamp@ -@iamp@ -@iamp@
let vout = v(out)
let transimpedance = (vout[2] - vout[0]) / (2 * @iamp@)
let level = vout[1]
echo "tia_transimpedance = $&transimpedance"
echo "tia_level = $&level"

alter iin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata tia_ac.txt re im
.endc
.end
