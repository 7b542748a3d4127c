* ----------------------------------------------------------------------
* rawmul_inamp_range.spice    Y input amplifier with range switch
* ----------------------------------------------------------------------
* Gain is -1 with RANGE low and -2 with RANGE high. The input and the
* two load halves are unit-finger inverters, so in the standard range the load
* is an exact copy of the input and the square term cancels. The range
* switch acts on the gates of the switched half only: no switch carries
* DC, so the trip point stays on VC in both ranges.

.subckt rawmul_inamp_range VDD VSS NW IN OUT RANGE

* range control, RANGEB low selects the high-sensitivity range
XMNR RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input inverter, 8 fingers
XMNI1 OUT IN  NI  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNI2 NI  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPI1 OUT IN  PI  NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMPI2 PI  IN  VDD NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* fixed load half, 4 fingers
XMNA1 OUT OUT NA  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA2 NA  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPA1 OUT OUT PA  NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPA2 PA  OUT VDD NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* switched load half, 4 fingers, gates GN and GP follow OUT in the standard range
XMNB1 OUT GN  NB  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB2 NB  GN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB1 OUT GP  PB  NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPB2 PB  GP  VDD NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* extra 0.6 unit for the high range only, three 0.9-width devices in
* series on each side, so it trips with the fingers; it makes up for the
* gain lost to the input's own gds, which stays when the switched half
* is off.
XMNQ1 OUT GQN NQ1 VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMNQ2 NQ1 GQN NQ2 VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMNQ3 NQ2 GQN VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMPQ1 OUT GQP PQ1 NW  sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98
XMPQ2 PQ1 GQP PQ2 NW  sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98
XMPQ3 PQ2 GQP VDD NW  sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98
XMTQN IN  RANGE  GQN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTQM IN  RANGEB GQN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTQP IN  RANGE  GQP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTQR IN  RANGEB GQP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOQN GQN RANGEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOQP GQP RANGE  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
