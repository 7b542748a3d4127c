* ----------------------------------------------------------------------
* rawmul_polinv.spice    Unity inverting amplifier
* ----------------------------------------------------------------------
* Input and load are the same 4-finger inverter, so the square and
* cubic terms of the two cancel and OUT = -IN to second order.

.subckt rawmul_polinv VDD VSS NW IN OUT

* input inverter, 4 fingers
XMNI1 OUT IN  NI  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNI2 NI  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPI1 OUT IN  PI  NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPI2 PI  IN  VDD NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* diode load, the same 4 fingers
XMNL1 OUT OUT NL  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNL2 NL  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL1 OUT OUT PL  NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPL2 PL  OUT VDD NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* wire loads
CwIN  IN  VSS 5f
CwOUT OUT VSS 5f
.ends rawmul_polinv
