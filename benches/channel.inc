* ----------------------------------------------------------------------
* channel.inc    Channel testbench fixture, sources and loads
* ----------------------------------------------------------------------
* The deck sets vxdc, vydc, yac, ysin, rng and code (0 to 63)
* and vdd0, the supply at time zero, before it includes this file.

* supply, ramps from vdd0 to vdd in 100 ns
Vdd vdd 0 dc {vdd} pwl(0 {vdd0} 100n {vdd})

XDUT vdd 0 x y vc rng t0 t1 t2 t3 t4 t5 outp outn rawmul

* inputs, 50 ohm sources stacked on VC
Vinx xs vc dc {vxdc}
Rinx xs x 50
Viny ys vc dc {vydc} ac {yac} sin(0 {ysin} 10meg)
Riny ys y 50

* static CMOS pins through 1 kohm, the code source decoded bit by bit
* The pins are taken from v(vdd), so they ramp with the supply.
Vcode code 0 dc {code}
Vrsel rsel 0 dc {rng}
Brng rngs 0 v=v(rsel)*v(vdd)
Rrng rngs rng 1k
Bt0 t0s 0 v=v(vdd)*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
Bt1 t1s 0 v=v(vdd)*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
Bt2 t2s 0 v=v(vdd)*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
Bt3 t3s 0 v=v(vdd)*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
Bt4 t4s 0 v=v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bt5 t5s 0 v=v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k

* output loads
Cloadp outp 0 500f
Cloadn outn 0 500f
