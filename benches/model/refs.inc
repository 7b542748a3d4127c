* ----------------------------------------------------------------------
* refs.inc    Supply, VC, well bias and bias of the model benches
* ----------------------------------------------------------------------
* The drivers of every block are stacked on vb, a buffered copy of VC,
* so that no bench source closes a loop through the generator's node.
* The core's blocks sit on nwc from the channel's well bias; va is the
* output of an idle adder on that well, the level about which the
* squarer's gates move in the channel.

Vdd   vdd 0 dc {vdd}
XVC   vdd 0 nw vc rawmul_vcgen
Vnw   nw vdd dc 0
XBIAS vdd 0 nw vc nb pb nls nls rawmul_bias
EVB   vb 0 vc 0 1
XWB   vdd 0 vc nwc rawmul_wellbias
XADI  vdd 0 nwc vb vb vai rawmul_adder
EVA   va 0 vai 0 1
