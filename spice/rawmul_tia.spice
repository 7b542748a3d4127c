* ------------------------------------------------------------------
* rawmul_tia.spice    Inverter transimpedance stage with level shift
* ------------------------------------------------------------------

.subckt rawmul_tia VDD VSS NW IN OUT FB NLS

* inverter amplifier
XMN1    OUT   IN    NI    VSS  sky130_fd_pr__nfet_01v8 w=20    l=0.15  nf=10 ad=5.80   as=5.80   pd=40.58  ps=40.58   $ 10 unit fingers, trips at VC
XMN2    NI    IN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=20    l=0.15  nf=10 ad=5.80   as=5.80   pd=40.58  ps=40.58
XMP1    OUT   IN    PI    NW  sky130_fd_pr__pfet_01v8 w=80    l=0.15  nf=10 ad=23.20  as=23.20  pd=160.58 ps=160.58
XMP2    PI    IN    VDD   NW  sky130_fd_pr__pfet_01v8 w=80    l=0.15  nf=10 ad=23.20  as=23.20  pd=160.58 ps=160.58

* feedback
XRF1    IN    rf1   VSS  sky130_fd_pr__res_high_po_1p41 l=1.18   $ 4 segments of 550 ohm, 2.2 kohm
XRF2    rf1   rf2   VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRF3    rf2   rf3   VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRF4    rf3   FB    VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XCF     IN    FB    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   $ sets loop phase margin

* level shift
XRLS1   VDD   rls1  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18   $ 10 segments, 2.5 times Rf sets the shift
XRLS2   rls1  rls2  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS3   rls2  rls3  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS4   rls3  rls4  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS5   rls4  rls5  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS6   rls5  rls6  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS7   rls6  rls7  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS8   rls7  rls8  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS9   rls8  rls9  VSS  sky130_fd_pr__res_high_po_1p41 l=1.18
XRLS10  rls9  IN    VSS  sky130_fd_pr__res_high_po_1p41 l=1.18

* sink for the level-shift current
XS1a    OUT   NLS   s1    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 7 unit N stacks, copies of the bias replica
XS1b    s1    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS2a    OUT   NLS   s2    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS2b    s2    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS3a    OUT   NLS   s3    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS3b    s3    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS4a    OUT   NLS   s4    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS4b    s4    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS5a    OUT   NLS   s5    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS5b    s5    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS6a    OUT   NLS   s6    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS6b    s6    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS7a    OUT   NLS   s7    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XS7b    s7    NLS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* wire loads
CwIN  IN  VSS 5f
CwOUT OUT VSS 5f
CwNLS NLS VSS 5f

.ends rawmul_tia
