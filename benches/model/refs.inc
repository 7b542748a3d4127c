* ----------------------------------------------------------------------
* refs.inc    Supply, VC, well bias, squarer rails and bias
* ----------------------------------------------------------------------
* The drivers of every block are stacked on vb, a buffered copy of VC,
* so that no bench source closes a loop through the generator's node.
* The core's blocks sit on nwc from the channel's well bias, and the
* squarer on vddq and vssq from rawmul_sqbias. vaq is the idle adder
* copy inside rawmul_sqbias, about which the squarer's gates move in the
* channel; the trim DAC's replica takes it directly, as in the channel,
* and the bench drivers take its buffered copy va.

Vdd   vdd 0 dc {vdd}
XVC   vdd 0 nw vc rawmul_vcgen
Vnw   nw vdd dc 0
XBIAS vdd 0 nw vc nb pb nls nls rawmul_bias
EVB   vb 0 vc 0 1
XWB   vdd 0 vc nwc rawmul_wellbias
XSQB  vdd 0 nwc vc nb vddq vssq vaq rawmul_sqbias
EVA   va 0 vaq 0 1
