* ----------------------------------------------------------------------
* rawmul_inamp.spice    Unity input inverter amplifier, X path
* ----------------------------------------------------------------------
* Input and diode load are the same 8-finger unit inverter, so the
* odd terms of the two cancel and OUT trips at VC.

.subckt rawmul_inamp VDD VSS NW IN OUT

* input inverter, 8 fingers
XMNI1 OUT IN  NI  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNI2 NI  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPI1 OUT IN  PI  NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMPI2 PI  IN  VDD NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* diode load, the same 8 fingers
XMNL1 OUT OUT NL  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNL2 NL  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL1 OUT OUT PL  NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMPL2 PL  OUT VDD NW sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* wire loads
CwIN  IN  VSS 5f
CwOUT OUT VSS 10f
.ends rawmul_inamp
