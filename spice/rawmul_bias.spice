* ------------------------------------------------------------------
* rawmul_bias.spice   Replica bias for followers, sinks and trim DAC
* ------------------------------------------------------------------

* two 550 ohm segments, half the TIA's Rf
.subckt rawmul_bias_string A B VSS
XR1 A  n1 VSS sky130_fd_pr__res_high_po_1p41 l=1.18
XR2 n1 B  VSS sky130_fd_pr__res_high_po_1p41 l=1.18
.ends rawmul_bias_string

.subckt rawmul_bias VDD VSS NW VC NB PB NLS NLSA

* PB: one replica unit and one sink unit into two bias source copies
* The replica unit alone falls tenfold at ss cold and starves the
* followers; the sink unit follows (VDD - VC)/RLS and holds them up.
XPBNa   PB    VC    pbn   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ N half of the replica, gate only on VC
XPBNb   pbn   VC    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPBLa   PB    NLS   pbl   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one sink unit, resistor-defined
XPBLb   pbl   NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPBD1   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=24    l=0.3   ad=6.96   as=6.96   pd=48.58  ps=48.58   $ two copies of one bias source unit
XPBD2   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=24    l=0.3   ad=6.96   as=6.96   pd=48.58  ps=48.58

* NLS: level-shift replica, far end servoed to VC
* The replica is seven copies of the TIA's RLS and Rf in series, so one
* sink unit carries the seventh part of the level-shift current. Node x
* is the copy of the TIA input and d of its output.
XLS1    VDD   ls1   VSS  rawmul_bias_string   $ 7 x RLS, 70 segments
XLS2    ls1   ls2   VSS  rawmul_bias_string
XLS3    ls2   ls3   VSS  rawmul_bias_string
XLS4    ls3   ls4   VSS  rawmul_bias_string
XLS5    ls4   ls5   VSS  rawmul_bias_string
XLS6    ls5   ls6   VSS  rawmul_bias_string
XLS7    ls6   ls7   VSS  rawmul_bias_string
XLS8    ls7   ls8   VSS  rawmul_bias_string
XLS9    ls8   ls9   VSS  rawmul_bias_string
XLS10   ls9   ls10  VSS  rawmul_bias_string
XLS11   ls10  ls11  VSS  rawmul_bias_string
XLS12   ls11  ls12  VSS  rawmul_bias_string
XLS13   ls12  ls13  VSS  rawmul_bias_string
XLS14   ls13  ls14  VSS  rawmul_bias_string
XLS15   ls14  ls15  VSS  rawmul_bias_string
XLS16   ls15  ls16  VSS  rawmul_bias_string
XLS17   ls16  ls17  VSS  rawmul_bias_string
XLS18   ls17  ls18  VSS  rawmul_bias_string
XLS19   ls18  ls19  VSS  rawmul_bias_string
XLS20   ls19  ls20  VSS  rawmul_bias_string
XLS21   ls20  ls21  VSS  rawmul_bias_string
XLS22   ls21  ls22  VSS  rawmul_bias_string
XLS23   ls22  ls23  VSS  rawmul_bias_string
XLS24   ls23  ls24  VSS  rawmul_bias_string
XLS25   ls24  ls25  VSS  rawmul_bias_string
XLS26   ls25  ls26  VSS  rawmul_bias_string
XLS27   ls26  ls27  VSS  rawmul_bias_string
XLS28   ls27  ls28  VSS  rawmul_bias_string
XLS29   ls28  ls29  VSS  rawmul_bias_string
XLS30   ls29  ls30  VSS  rawmul_bias_string
XLS31   ls30  ls31  VSS  rawmul_bias_string
XLS32   ls31  ls32  VSS  rawmul_bias_string
XLS33   ls32  ls33  VSS  rawmul_bias_string
XLS34   ls33  ls34  VSS  rawmul_bias_string
XLS35   ls34  x     VSS  rawmul_bias_string
XFS1    x     fs1   VSS  rawmul_bias_string   $ 7 x Rf, 28 segments
XFS2    fs1   fs2   VSS  rawmul_bias_string
XFS3    fs2   fs3   VSS  rawmul_bias_string
XFS4    fs3   fs4   VSS  rawmul_bias_string
XFS5    fs4   fs5   VSS  rawmul_bias_string
XFS6    fs5   fs6   VSS  rawmul_bias_string
XFS7    fs6   fs7   VSS  rawmul_bias_string
XFS8    fs7   fs8   VSS  rawmul_bias_string
XFS9    fs8   fs9   VSS  rawmul_bias_string
XFS10   fs9   fs10  VSS  rawmul_bias_string
XFS11   fs10  fs11  VSS  rawmul_bias_string
XFS12   fs11  fs12  VSS  rawmul_bias_string
XFS13   fs12  fs13  VSS  rawmul_bias_string
XFS14   fs13  d     VSS  rawmul_bias_string
XMS1a   d     NLS   ms1   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one sink unit
XMS1b   ms1   NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* servo amplifier, two inverting stages of one unit finger each
XA1na   y     x     a1n   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ trips at VC
XA1nb   a1n   x     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XA1pa   y     x     a1p   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XA1pb   a1p   x     VDD   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XL1na   y     y     l1n   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ diode load, stage gain of one
XL1nb   l1n   y     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XL1pa   y     y     l1p   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XL1pb   l1p   y     VDD   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XA2na   NLSA  y     a2n   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ high-gain stage, NLSA joined to NLS outside as a loop break
XA2nb   a2n   y     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XA2pa   NLSA  y     a2p   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XA2pb   a2p   y     VDD   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* NLS compensation
* The string puts the loop's second pole at x, near 100 MHz. Single-finger
* stages hold the gain-bandwidth near that pole, and the 550 ohm in series
* with the MIM adds a zero near 90 MHz that takes back most of its phase.
XCN     cn    VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ dominant pole of the servo
XRZ     cn    NLS   VSS  sky130_fd_pr__res_high_po_1p41 l=1.18   $ one 550 ohm segment

* NB: I_NB = (VDD - VC) / R_NB, scaled down from the replica current
XNMa    e     NLS   nma   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one sink unit
XNMb    nma   NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD1   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 10 copies, I_NB is a tenth of the sink unit
XNPD2   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD3   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD4   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD5   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD6   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD7   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD8   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD9   e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPD10  e     e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPO    NB    e     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNBD    NB    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ DAC reference diode

* wire loads
CwNB  NB  VSS 5f
CwPB  PB  VSS 10f
CwNLS NLS VSS 10f
CwVC  VC  VSS 2f

.ends rawmul_bias
