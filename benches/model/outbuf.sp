rawmul_outbuf model bench
* ----------------------------------------------------------------------
* outbuf.sp    Follower gain over the TIA's full-scale swing
* ----------------------------------------------------------------------

.include benches/model/refs.inc

* device under test, driven at the TIA's output level
VIN  in 0 dc @level@ ac 0
XBUF vdd 0 in out pb rawmul_outbuf
CL   out 0 500f

.control
set wr_singlescale
set wr_vecnames

dc vin @high@ @low@ @step@
let vout = v(out)
let gain = (vout[0] - vout[length(vout) - 1]) / (@high@ - @low@)
echo "outbuf_gain = $&gain"

alter vin dc = @level@
alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata outbuf_ac.txt re im
.endc
.end
