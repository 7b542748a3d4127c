* ----------------------------------------------------------------------
* rawmul_inamp_range.spice    Y input amplifier with range switch
* ----------------------------------------------------------------------
* Gain is -1 with RANGE low and -2 with RANGE high. The input is eight
* unit fingers (2/0.15 N and 8/0.15 P, two in series) and the diode load
* eight units in two halves of four fingers, so in the standard range the
* load is a copy of the input and the square term cancels. The range
* switch acts on the gates of the switched half only: no switch carries
* DC, so the trip point stays on VC in both ranges.
* With the switched half off, the input's own gds stays on OUT; the
* fixed half is made smaller than half so that fingers of the input's
* geometry, whose gds/gm follows the input's, make up for it. The high
* range's cubic term is not cancelled: the fixed half swings twice as far
* as the input, so the high range compresses near threshold.

.subckt rawmul_inamp_range VDD VSS NW IN OUT RANGE

* range control, RANGEB low selects the high-sensitivity range
XMNR RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input inverter, 8 fingers
XMNI1 OUT IN  NI  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNI2 NI  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPI1 OUT IN  PI  NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMPI2 PI  IN  VDD NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* fixed load half, 3.8 units in 4 fingers (1.9 um N, 7.53 um P each): an
* ideal high-range gain of 8/3.8 = 2.11, centred on the ratio's band over
* the corners; its P is 1 % under four times its N, the switched half's as
* much over, so the high range trips on VC while the standard range's
* load keeps the input's P/N ratio
XMNA1 OUT OUT NA  VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=4 ad=2.2 as=2.2 pd=15.78 ps=15.78
XMNA2 NA  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=4 ad=2.2 as=2.2 pd=15.78 ps=15.78
XMPA1 OUT OUT PA  NW sky130_fd_pr__pfet_01v8 w=30.12 l=0.15 nf=4 ad=8.73 as=8.73 pd=60.82 ps=60.82
XMPA2 PA  OUT VDD NW sky130_fd_pr__pfet_01v8 w=30.12 l=0.15 nf=4 ad=8.73 as=8.73 pd=60.82 ps=60.82

* switched load half, the other 4.2 units in 4 fingers (2.1 um N, 8.47 um
* P each), so the load is 8 units in the standard range; gates GN and GP
* follow OUT there
XMNB1 OUT GN  NB  VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=2.44 as=2.44 pd=17.38 ps=17.38
XMNB2 NB  GN  VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=2.44 as=2.44 pd=17.38 ps=17.38
XMPB1 OUT GP  PB  NW sky130_fd_pr__pfet_01v8 w=33.88 l=0.15 nf=4 ad=9.83 as=9.83 pd=68.34 ps=68.34
XMPB2 PB  GP  VDD NW sky130_fd_pr__pfet_01v8 w=33.88 l=0.15 nf=4 ad=9.83 as=9.83 pd=68.34 ps=68.34

* gate switches, 1 kohm class so the gate pole stays above 2 GHz
XMTNN OUT RANGEB GN  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNP OUT RANGE  GN  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTPN OUT RANGEB GP  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTPP OUT RANGE  GP  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-offs for the high range
XMOFN GN  RANGE  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFP GP  RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
CwIN  IN  VSS 5f
CwOUT OUT VSS 10f
.ends rawmul_inamp_range
