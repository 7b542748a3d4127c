* ----------------------------------------------------------------------
* rawmul_sqbias.spice    Squarer rails VDDQ and VSSQ at the null
* ----------------------------------------------------------------------
* Each rail is a common-source pass device in a flipped-follower loop,
* whose set point comes from a slow loop that holds a replica of 16
* squarer fingers at 13/4 uA a finger, where the squarer's fourth-order
* term changes sign.

.subckt rawmul_sqbias_open VDD VSS NW VC NB VDDQ VSSQ VA GPO GP GNO GN RPO RP RNO RN

* adder copy, both inputs at VC, the squarer's gate level VA; the same
* fingers as rawmul_adder, so that it trips with the adders on NW
XMANA1 VA   VC   ana  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMANA2 ana  VC   VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPA1 VA   VC   apa  NW   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMAPA2 apa  VC   VDD  NW   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMANB1 VA   VC   anb  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMANB2 anb  VC   VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPB1 VA   VC   apb  NW   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMAPB2 apb  VC   VDD  NW   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMANL1 VA   VA   anl  VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMANL2 anl  VA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAPL1 VA   VA   apl  NW   sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMAPL2 apl  VA   VDD  NW   sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMAPO1 VA   VA   apo  NW   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAPO2 apo  VA   VDD  NW   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* references from NB, through a low-pass that keeps the bias block's
* thermal noise off the set points; the squarer's K follows them
XRF1  NB   nbf1 VSS  sky130_fd_pr__res_high_po_0p35 l=20
XRF2  nbf1 nbf2 VSS  sky130_fd_pr__res_high_po_0p35 l=20
XRF3  nbf2 nbf3 VSS  sky130_fd_pr__res_high_po_0p35 l=20
XRF4  nbf3 NBF  VSS  sky130_fd_pr__res_high_po_0p35 l=20
XCF1  NBF  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2  NBF  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNR1  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XNR2  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XNR3  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XNR4  PR   NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPRD  PR   PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- P rail ----
* pass device and flipped follower
XPP   VDDQ GP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=80  l=0.15 nf=16 ad=23.2 as=23.2 pd=170 ps=170
XP1   GPO  RP   VDDQ VDD  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58
XPB1  GPO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPB2  GPO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPB3  GPO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPB4  GPO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPC   VDDQ VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica of 16 P fingers, mirrored 4:1 against the reference
XRP1  DP   VA   rpm   NW   sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XRP2  rpm  VA   VDDQ NW   sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XDP1  DP   DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16  l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
XDP2  RPO  DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4   l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XIP1  RPO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XCRP  RP   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- N rail ----
XNP   VSSQ GN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=16 ad=11.6 as=11.6 pd=90 ps=90
XN1   GNO  RN   VSSQ VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB1  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB2  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB3  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNB4  GNO  PR   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNC   VSSQ VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNGC  GN   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XRN1  DN   VA   rn1  VSS  sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRN2  rn1  VA   rn2  VSS  sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRN3  rn2  VA   rn3  VSS  sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRN4  rn3  VA   VSSQ VSS  sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XDN1  DN   DN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=32  l=0.5  ad=9.28  as=9.28  pd=64.58  ps=64.58
XDN2  RNO  DN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XIN1  RNO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN2  RNO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN3  RNO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN4  RNO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XIN5  RNO  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XCRN  RN   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rawmul_sqbias_open

.subckt rawmul_sqbias VDD VSS NW VC NB VDDQ VSSQ VA
XOPEN VDD VSS NW VC NB VDDQ VSSQ VA GP GP GN GN RP RP RN RN rawmul_sqbias_open
.ends rawmul_sqbias
