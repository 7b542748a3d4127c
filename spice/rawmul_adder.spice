* ----------------------------------------------------------------------
* rawmul_adder.spice    Two-input inverter adder, OUT = -(A + B)/2
* ----------------------------------------------------------------------
* Every inverter is built of unit fingers (N 2/0.15, P 8/0.15, each a
* series pair, at least four fingers a device), so all trip at VC. The
* load has the fingers of both inputs, which sets each input's gain to
* -1/2. The load's last two PMOS fingers are the pMOS offset device,
* drawn apart so the trip point can be moved by its width alone.

.subckt rawmul_adder VDD VSS NW A B OUT

* input inverter A, 4 fingers
XMNA1 OUT A   NA  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA2 NA  A   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPA1 OUT A   PA  NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPA2 PA  A   VDD NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input inverter B, 4 fingers
XMNB1 OUT B   NB  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB2 NB  B   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB1 OUT B   PB  NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPB2 PB  B   VDD NW sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* diode load, 8 fingers, two PMOS fingers drawn apart
XMNL1 OUT OUT NL  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNL2 NL  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL1 OUT OUT PL  NW sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPL2 PL  OUT VDD NW sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* pMOS offset device, one finger in each half of the drawn adder
XMPO1 OUT OUT PO  NW sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPO2 PO  OUT VDD NW sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends rawmul_adder
