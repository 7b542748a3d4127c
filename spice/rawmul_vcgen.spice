* ----------------------------------------------------------------------
* rawmul_vcgen.spice    Replica-inverter artificial ground
* ----------------------------------------------------------------------
* A diode-connected inverter of eight unit fingers. The input sources are stacked
* on VC, so the gate current of both input amplifiers returns through
* this node; the width keeps it near 240 ohm and the MIM bank shunts it
* above 2 MHz.

.subckt rawmul_vcgen VDD VSS NW VC

* replica, 8 fingers of 2/0.15 N and 8/0.15 P, each a series pair
XMN1 VC  VC  NS  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 NS  VC  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1 VC  VC  PS  NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP2 PS  VC  VDD NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* decoupling, 4 x 30x30 um MIM (about 7.4 pF)
XCD1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load
CwVC VC VSS 10f
.ends rawmul_vcgen
