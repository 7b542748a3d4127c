RAWMUL step response bench
* ----------------------------------------------------------------------
* step.sp    vY steps from -80 to +80 mV, vX at +80 mV
* ----------------------------------------------------------------------
* The whole channel on the schematic. Its operating point falls back to
* gmin stepping, so a corner takes about a minute.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 27
.options num_threads=1

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0.08 vydc=-0.08 yac=0 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
* Viny of the fixture becomes the step source, so the operating point
* is taken at its low level and the edge starts at 20 ns.
alter @viny[pulse] = [ -0.08 0.08 20n 100p 100p 1 2 ]
tran 10p 120n 0 20p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata step.txt vout

* levels before the edge and over the last 5 % of the record
meas tran initial avg vout from=10n to=20n
meas tran final avg vout from=114n to=120n
let step = final - initial
let sign = step / abs(step)
let tolerance = 0.01 * abs(step)

* settling to 1 % of the step, and overshoot, both from the edge
let index = vector(length(time))
let last = vecmax((abs(vout - final) gt tolerance) * index)
let settle_ns = 1e9 * (time[last + 1] - 20n)
let overshoot_pct = 100 * vecmax((vout - final) * sign) / abs(step)
let step_mv = 1000 * step
print step_mv settle_ns overshoot_pct
.endc
.end
