rawmul_polinv model bench
* ----------------------------------------------------------------------
* polinv.sp    Phase inverter gain and response
* ----------------------------------------------------------------------

.include benches/model/refs.inc

* device under test, driven as the input amplifier's output
VIN  in vb dc 0 ac 0
XPOL vdd 0 nw in out rawmul_polinv

* load, two adder inputs
XAD1 vdd 0 nw out vb add1 rawmul_adder
XAD2 vdd 0 nw out vb add2 rawmul_adder

.control
set wr_singlescale
set wr_vecnames

dc vin @amp@ -@amp@ -@amp@
let dout = v(out) - v(vb)
let gain = (dout[0] - dout[2]) / (2 * @amp@)
let offset = dout[1]
echo "polinv_gain = $&gain"
echo "polinv_offset = $&offset"

alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata polinv_ac.txt re im
.endc
.end
