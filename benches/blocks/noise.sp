RAWMUL output noise share block bench
* ----------------------------------------------------------------------
* noise.sp    Integrated output noise by device, worst input point
* ----------------------------------------------------------------------
* Both inputs at +80 mV, the worst of the noise bench's four points.
* The summary prints every device's integrated output noise (rms, with
* its flicker and thermal parts); run.py adds their squares by group.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 27
.options num_threads=1

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0.08 vydc=0.08 yac=0 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
noise v(outp,outn) viny dec 10 1k 100meg 1
setplot noise2
print all
.endc
.end
