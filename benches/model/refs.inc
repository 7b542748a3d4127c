* ----------------------------------------------------------------------
* refs.inc    Supply, VC, well bias and bias of the model benches
* ----------------------------------------------------------------------
* The drivers of every block are stacked on vb, a buffered copy of VC,
* so that no bench source closes a loop through the generator's node.

Vdd   vdd 0 dc {vdd}
XVC   vdd 0 nw vc rawmul_vcgen
Vnw   nw vdd dc 0
XBIAS vdd 0 nw vc nb pb nls nls rawmul_bias
EVB   vb 0 vc 0 1
