* ----------------------------------------------------------------------
* rawmul_sqbias.spice    Squarer rails VDDQ and VSSQ at the null
* ----------------------------------------------------------------------
* Each rail is a common-source pass device in a flipped-follower loop.
* A slow loop moves each rail until a replica of 16 squarer fingers,
* gates on VA, carries four times its set point. The set points come
* from NB, partly through devices on the core's well, so that they rise
* where the well is forward (ss cold): there the P rail is short of
* headroom, and the N half is run harder than the P half instead.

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
* The filter's capacitance is the gates of the 32 XPB sinks and the four
* XNR copies; with a MIM as well the pole sat near 0.7 MHz, and the rails
* and the trim DAC behind them came up late.
XRF1  NB   NBF  VSS  sky130_fd_pr__res_high_po_0p35 l=14

XNR1  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XNR2  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XNR3  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XNR4  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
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
