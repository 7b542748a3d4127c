rawmul_sqbias block bench
* ------------------------------------------------------------------
* sqbias.sp           Squarer rails: level, impedance and noise
* ------------------------------------------------------------------

* corner (tt 1.80 V 27 C, ss 1.71 V -20 C, ff 1.89 V 105 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include spice/rawmul_sqbias.spice
.include spice/rawmul_squarer.spice
.include spice/rawmul_wellbias.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_vcgen.spice
.options num_threads=1

* supply ramps from zero in 100 ns
VDD vdd 0 dc {vsupply} pwl(0 0 100n {vsupply})

* VC, NB and the core's well NW as in the channel, other wells on VDD
XVC  vdd 0 vdd vc rawmul_vcgen
XBI  vdd 0 vdd vc nb pb nls nls rawmul_bias
XWB  vdd 0 vc nw rawmul_wellbias

* hold levels: VA buffered, and VC from a second generator
XREF vdd 0 vdd vcr rawmul_vcgen
EVC  vcb 0 vcr 0 1
EVA  vab 0 va 0 1

* device under test, each rail into the squarer through a current probe
XSQB vdd 0 nw vc nb vddq vssq va rawmul_sqbias
VQP  vddq sqp dc 0
VQN  sqn vssq dc 0
XSQ  vdd 0 sqp sqn nw vab vab vab vab sl sr rawmul_squarer
VSL  sl vcb dc 0
VSR  sr vcb dc 0

* AC current into each rail
IRP  0 vddq dc 0 ac 0
IRN  0 vssq dc 0 ac 0

.control
set num_threads=1

* start-up; rail levels and the squarer's idle current per rail at its end
tran 10n 10u
set tplot = $curplot
setplot const
let n = length({$tplot}.time)
let vddq_v = {$tplot}.v(vddq)[n - 1]
let vssq_v = {$tplot}.v(vssq)[n - 1]
let idle_p_ua = 1e6 * {$tplot}.i(vqp)[n - 1]
let idle_n_ua = 1e6 * {$tplot}.i(vqn)[n - 1]
let bad_p = abs({$tplot}.v(vddq) - vddq_v) gt 1e-3
let bad_n = abs({$tplot}.v(vssq) - vssq_v) gt 1e-3
let settle_us = 1e6 * vecmax({$tplot}.time * ((bad_p + bad_n) gt 0)) - 0.1
echo "vddq_v = $&vddq_v"
echo "vssq_v = $&vssq_v"
echo "idle_p_ua = $&idle_p_ua"
echo "idle_n_ua = $&idle_n_ua"
echo "settle_us = $&settle_us"
destroy {$tplot}

* The small-signal runs linearize about the operating point, which must
* land where the start-up ends.
op
let op_error_mv = 1e3 * abs(v(vddq) - vddq_v)
let error_n_mv = 1e3 * abs(v(vssq) - vssq_v)
if error_n_mv > op_error_mv
  let op_error_mv = error_n_mv
end
echo "op_error_mv = $&op_error_mv"

* output impedance, 1 A into one rail at a time
alter irp acmag = 1
ac dec 20 1e3 1e9
meas ac zp_dc_ohm find vm(vddq) at = 1e3
meas ac zp_20meg_ohm find vm(vddq) at = 20e6
meas ac zp_300meg_ohm find vm(vddq) at = 300e6
alter irp acmag = 0
alter irn acmag = 1
ac dec 20 1e3 1e9
meas ac zn_dc_ohm find vm(vssq) at = 1e3
meas ac zn_20meg_ohm find vm(vssq) at = 20e6
meas ac zn_300meg_ohm find vm(vssq) at = 300e6
alter irn acmag = 0

* rail noise from 1 kHz to 100 MHz
noise v(vddq) irp dec 20 1e3 100e6
let noise_p_uv = 1e6 * onoise_total
echo "noise_p_uv = $&noise_p_uv"
noise v(vssq) irn dec 20 1e3 100e6
let noise_n_uv = 1e6 * onoise_total
echo "noise_n_uv = $&noise_n_uv"
.endc
.end
