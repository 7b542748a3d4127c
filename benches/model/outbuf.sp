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
* The gain is taken over the input points that the sweep reached, because
* rounding can drop the sweep's last point.
let vout = v(out)
let vdrive = v(in)
let last = length(vout) - 1
let gain = (vout[0] - vout[last]) / (vdrive[0] - vdrive[last])
echo "outbuf_gain = $&gain"

alter vin dc = @level@
alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata outbuf_ac.txt re im
.endc
.end
