* ----------------------------------------------------------------------
* rawmul_sqbias.spice    Squarer rails VDDQ and VSSQ at the null
* ----------------------------------------------------------------------
* Each rail is a common-source pass device in a flipped-follower loop.
* A slow loop moves each rail until a replica of 16 squarer fingers,
* gates on VA, carries four times its set point. The set point is not
* the squarer's own null: its fourth-order term must cancel the front
* end's compression, which grows at cold and at low supply, so the set
* point is a Widlar current, which rises with temperature, plus a tenth
* of a unit finger's current at VC, which falls with supply. Where the
* unit finger carries less than two NB units (slow, cold and low supply)
* a boost runs the squarer harder, and part of the set point sits on
* the core's well, which is forward there.

.subckt rawmul_sqbias_open VDD VSS NW VC NB VDDQ VSSQ VA GPO GP GNO GN RPO RP RNO RN

* adder copy, both inputs at VC, the squarer's gate level VA
* Single fingers as drawn in the core: written with nf the copy idles
* 5 mV off the extracted adders at ss cold and ff hot.
XMANA1 VA   VC   ana  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.45 as=0.45 pd=2.45 ps=2.45
XMANA2 ana  VC   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.45 as=0.45 pd=2.45 ps=2.45
XMAPA1 VA   VC   apa  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMAPA2 apa  VC   VDD  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMANB1 VA   VC   anb  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.45 as=0.45 pd=2.45 ps=2.45
XMANB2 anb  VC   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.45 as=0.45 pd=2.45 ps=2.45
XMAPB1 VA   VC   apb  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMAPB2 apb  VC   VDD  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMANL1 VA   VA   anl  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.45 as=0.45 pd=2.45 ps=2.45
XMANL2 anl  VA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.45 as=0.45 pd=2.45 ps=2.45
XMAPL1 VA   VA   apl  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=6 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMAPL2 apl  VA   VDD  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=6 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMAPO1 VA   VA   apo  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 ad=1.8 as=1.8 pd=8.45 ps=8.45
XMAPO2 apo  VA   VDD  NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 ad=1.8 as=1.8 pd=8.45 ps=8.45

* reference from NB, low-pass filtered
* The filter's capacitance is the gates of the 32 XPB sinks and the
* three NB copies below; with a MIM as well the pole sat near 0.7 MHz,
* and the rails and the trim DAC behind them came up late.
XRF1  NB   NBF  VSS  sky130_fd_pr__res_high_po_0p35 l=14

* ---- set point PR ----
* Widlar source from one NB copy, about 70 mV over its resistor
XLC1  WP   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XLC2  WP   WP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XLC3  WI   WP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XLW1  WI   WI   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
XLW2  PR   WI   WS   VSS  sky130_fd_pr__nfet_01v8 w=68  l=2    ad=19.72 as=19.72 pd=136.58 ps=136.58   $ 6.8 times XLW1
XLRW  WS   VSS  VSS  sky130_fd_pr__res_high_po_0p35 l=16.5

* a tenth of the N half of one unit finger at VC
XLT1  UD   VC   us   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLT2  us   VC   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLTD  UD   UD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=16  l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
XLTO  UN   UD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.6 l=1    ad=0.46  as=0.46  pd=3.78   ps=3.78
XLTN  UN   UN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XLTS  PR   UN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58

* boost, 4.75 times the excess of two NB units over the unit finger
* XLB1 leaves triode only where the finger falls below two NB units, so
* XLBD is off elsewhere.
XLB1  BD   UD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=16  l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
XLB2  BD   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XLB3  BD   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XLBD  BD   BD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XLBO  BDN  BD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=19  l=2    ad=5.51  as=5.51  pd=38.58  ps=38.58   $ holds ss cold where the P rail keeps its loop gain
XLBN  BDN  BDN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XLBS  PR   BDN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58

XPRD  PR   PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- P rail ----
* pass device and flipped follower
XPP   VDDQ GP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=340 ps=340   $ twice the first size, for loop gain with 13 mV across it at ss cold
XP1   GPO  RP   VDDQ VDD  sky130_fd_pr__pfet_01v8 w=32  l=0.15 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ with 32 sink units, holds VDDQ under 50 ohm at 20 MHz
XPB   GPO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    m=32 ad=0.58  as=0.58  pd=4.58   ps=4.58
* decoupling with a 550 ohm zero segment: the bare MIM put the output
* pole of the loop too near its crossover (56 degrees at tt)
XPC   pcz  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XPCR  VDDQ pcz  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18

* replica of 16 P fingers against its set point, 4:1
XRP1  DP   VA   rpm   NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=16 ad=1.8 as=1.8 pd=8.45 ps=8.45
XRP2  rpm  VA   VDDQ NW   sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=16 ad=1.8 as=1.8 pd=8.45 ps=8.45
XDP1  DP   DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16  l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
XDP2  RPO  DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4   l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XIP1  RPO  PR   VDD  NW   sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58    $ set point, the part on the core's well
XIP2  RPO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4.9 l=2    ad=1.42  as=1.42  pd=10.38  ps=10.38   $ set point, the part on VDD
XCRP  RP   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- N rail ----
XNP   VSSQ GN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=16 ad=11.6 as=11.6 pd=90 ps=90
XN1   GNO  RN   VSSQ VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB1  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB2  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB3  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB4  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNC   ncz  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                      $ with a 550 ohm zero segment, as XPC
XNCR  VSSQ ncz  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XNGC  GN   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XRN1  DN   VA   rn1  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=0.9 as=0.9 pd=4.45 ps=4.45
XRN2  rn1  VA   rn2  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=0.9 as=0.9 pd=4.45 ps=4.45
XRN3  rn2  VA   rn3  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=0.9 as=0.9 pd=4.45 ps=4.45
XRN4  rn3  VA   VSSQ VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=0.9 as=0.9 pd=4.45 ps=4.45
XDN1  DN   DN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=32  l=0.5  ad=9.28  as=9.28  pd=64.58  ps=64.58
XDN2  RNO  DN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XDPN  RNO  DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.92 l=1   ad=0.27  as=0.27  pd=2.42   ps=2.42    $ N set point: a quarter of it follows the P replica
XTPN  tn   PR   VDD  NW   sky130_fd_pr__pfet_01v8 w=6   l=2    ad=1.74  as=1.74  pd=12.58  ps=12.58   $ and the rest is on the core's well, 1.5 times at ss cold
XTND1 tn   tn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XTND2 tn   tn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XTND3 tn   tn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN1  RNO  tn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN2  RNO  tn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN3  RNO  tn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XCRN  RN   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rawmul_sqbias_open

.subckt rawmul_sqbias VDD VSS NW VC NB VDDQ VSSQ VA
XOPEN VDD VSS NW VC NB VDDQ VSSQ VA GP GP GN GN RP RP RN RN rawmul_sqbias_open
.ends rawmul_sqbias
