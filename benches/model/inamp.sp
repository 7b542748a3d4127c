rawmul_inamp model bench
* ----------------------------------------------------------------------
* inamp.sp    Input amplifier gain in both ranges, and response
* ----------------------------------------------------------------------
* Fields between at signs are filled by benches/model.py. The high range
* is taken over half the full-scale input.

.include benches/model/refs.inc

* device under test, input through 50 ohm as at the pin
VIN  src vb dc 0 ac 0
RIN  src in 50
VRNG rng 0 dc 0
XIN  vdd 0 nw in out rng rawmul_inamp

* load, the phase inverter and two adder inputs
XPOL vdd 0 nw out outp rawmul_polinv
XAD1 vdd 0 nw out vb add1 rawmul_adder
XAD2 vdd 0 nw out vb add2 rawmul_adder

.control
set wr_singlescale
set wr_vecnames

* standard range
dc vin @amp@ -@amp@ -@amp@
let dout = v(out) - v(vb)
let gain = (dout[0] - dout[2]) / (2 * @amp@)
let offset = dout[1]
echo "inamp_gain = $&gain"
echo "inamp_offset = $&offset"

* high range
alter vrng dc = @vdd@
dc vin @half@ -@half@ -@half@
let dout = v(out) - v(vb)
let gain_high = (dout[0] - dout[2]) / (2 * @half@)
echo "inamp_gain_high = $&gain_high"

* response at zero input, standard range
alter vrng dc = 0
alter vin acmag = 1
ac dec 20 1e6 1e11
let re = real(v(out))
let im = imag(v(out))
wrdata inamp_ac.txt re im
.endc
.end
