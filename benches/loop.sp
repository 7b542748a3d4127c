RAWMUL loop gain bench
* ----------------------------------------------------------------------
* loop.sp    Loop gain of every channel loop by double injection
* ----------------------------------------------------------------------
* rawmul_open brings each loop's break out as a pair of pins, the
* driving side out_NAME and the driven side in_NAME. Each pair is joined
* here through a zero-valued voltage source and current source, and
* Middlebrook's double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2),
* with Tv = -v(out)/v(in) under voltage injection and Ti = i(into out
* side)/i(into in side) under current injection. The other loops stay
* closed. Both inputs at +80 mV, the full-scale operating point. The
* well loop acts only where the core's overdrive is low; elsewhere its
* sense output sits on a rail and its gain stays below one.

.include spice/rawmul.spice
.param vxdc=0.08 vydc=0.08

Vdd vdd 0 dc {vdd}
Vinx xs vc dc {vxdc}
Rinx xs x 50
Viny ys vc dc {vydc}
Riny ys y 50
Vlow low 0 dc 0
Vhigh high 0 dc {vdd}

XDUT vdd 0 x y vc low low low low low low high outp outn
+ out_tia_l in_tia_l out_tia_r in_tia_r out_nls in_nls out_well in_well nwc
+ out_rail_p in_rail_p out_rail_n in_rail_n out_null_p in_null_p out_null_n in_null_n
+ out_dac_ref in_dac_ref out_dac_drive in_dac_drive rawmul_open
Cloadp outp 0 500f
Cloadn outn 0 500f

* loop breaks, one pair of sources each
Vtia_l in_tia_l out_tia_l dc 0 ac 0
Itia_l 0 out_tia_l dc 0 ac 0
Vtia_r in_tia_r out_tia_r dc 0 ac 0
Itia_r 0 out_tia_r dc 0 ac 0
Vnls in_nls out_nls dc 0 ac 0
Inls 0 out_nls dc 0 ac 0
Vwell in_well out_well dc 0 ac 0
Iwell 0 out_well dc 0 ac 0
Vrail_p in_rail_p out_rail_p dc 0 ac 0
Irail_p 0 out_rail_p dc 0 ac 0
Vrail_n in_rail_n out_rail_n dc 0 ac 0
Irail_n 0 out_rail_n dc 0 ac 0
Vnull_p in_null_p out_null_p dc 0 ac 0
Inull_p 0 out_null_p dc 0 ac 0
Vnull_n in_null_n out_null_n dc 0 ac 0
Inull_n 0 out_null_n dc 0 ac 0
Vdac_ref in_dac_ref out_dac_ref dc 0 ac 0
Idac_ref 0 out_dac_ref dc 0 ac 0
Vdac_drive in_dac_drive out_dac_drive dc 0 ac 0
Idac_drive 0 out_dac_drive dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* The loop names must match the list in benches/measure.py.
foreach loop tia_l tia_r nls well rail_p rail_n null_p null_n dac_ref dac_drive
  alter @v{$loop}[acmag] = 1
  ac dec 20 10k 20g
  let tv = -v(out_$loop)/v(in_$loop)
  set voltage = $curplot
  alter @v{$loop}[acmag] = 0

  alter @i{$loop}[acmag] = 1
  ac dec 20 10k 20g
  let into_in = -i(v$loop)
  let ti = (1 - into_in)/into_in
  alter @i{$loop}[acmag] = 0

  let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
  let freq = real(frequency)
  let re = real(t)
  let im = imag(t)
  wrdata loop_{$loop}.txt freq re im
end
.endc
.end
