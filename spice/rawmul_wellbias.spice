* ----------------------------------------------------------------------
* rawmul_wellbias.spice    Adaptive n-well bias of the core
* ----------------------------------------------------------------------

* current floor, three 0.35 um segments (about 68 kohm at ss cold), so the
* well sits about 0.32 V forward at ss cold, where the squarer's P rail
* needs it
.subckt rawmul_wellbias_floor A VSS
XRF1    A     rf1   VSS  sky130_fd_pr__res_high_po_0p35 l=20
XRF2    rf1   rf2   VSS  sky130_fd_pr__res_high_po_0p35 l=20
XRF3    rf2   VSS   VSS  sky130_fd_pr__res_high_po_0p35 l=20
.ends rawmul_wellbias_floor

* ----------------------------------------------------------------------
* Sense: replica current against the floor, amplified onto G
* ----------------------------------------------------------------------
* A settles at VC when the replica carries VC/R, so the replica works at
* exactly the trip point of the channel's inverters. Below the floor A
* falls under VC and G rises.

.subckt rawmul_wellbias_sense VDD VSS VC NW G

* replica, P half of one unit finger
XMR1    A     VC    rp    NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 8/0.15 pair as in vcgen, meets the floor at ss cold with NW applied
XMR2    rp    VC    VDD   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XFL     A     VSS   rawmul_wellbias_floor   $ floor VC/R, about 12 uA at ss cold

* comparator, one unit finger that trips at VC
XMN1    G     A     gn    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2/0.15 and 8/0.15 pairs, same P/N as the replica
XMN2    gn    A     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP1    G     A     gp    NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP2    gp    A     VDD   NW   sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* Miller compensation with a nulling resistor
* The zero near 1.4 MHz cancels the pole that the core's well puts on
* NW. With two segments the loop kept only 58 degrees at ss cold.
XCC     A     cz    sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6   $ about 1 pF
XRZ1    cz    G     VSS  sky130_fd_pr__res_high_po_0p35 l=104   $ one segment, about 112 kohm at ss cold

* wire loads
CwA   A   VSS 3f
CwG   G   VSS 3f
.ends rawmul_wellbias_sense

* ----------------------------------------------------------------------
* Drive: pull-up and clamped pull-down of NW
* ----------------------------------------------------------------------
* With G low the pull-up is fully on and NW sits at VDD. With G high the
* pull-down closes a divider of 5 over 21 segments, so VDD - NW can never
* exceed 0.238 VDD (0.45 V at 1.89 V) at any corner; its own on-resistance
* and the wells' forward current only pull NW back up.

.subckt rawmul_wellbias_drive VDD VSS G NW

* pull-up, own well on VDD
XMU     NW    G     VDD   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ carries only the wells' current when on

* clamp divider, upper 5 segments
XRT1    VDD   rt1   VSS  sky130_fd_pr__res_high_po_0p35 l=2   $ 3.1 kohm a segment at ss cold
XRT2    rt1   rt2   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRT3    rt2   rt3   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRT4    rt3   rt4   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRT5    rt4   NW    VSS  sky130_fd_pr__res_high_po_0p35 l=2

* clamp divider, lower 16 segments
XRB1    NW    rb1   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB2    rb1   rb2   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB3    rb2   rb3   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB4    rb3   rb4   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB5    rb4   rb5   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB6    rb5   rb6   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB7    rb6   rb7   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB8    rb7   rb8   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB9    rb8   rb9   VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB10   rb9   rb10  VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB11   rb10  rb11  VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB12   rb11  rb12  VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB13   rb12  rb13  VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB14   rb13  rb14  VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB15   rb14  rb15  VSS  sky130_fd_pr__res_high_po_0p35 l=2
XRB16   rb15  pd    VSS  sky130_fd_pr__res_high_po_0p35 l=2

* pull-down switch
XMD     pd    G     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ off at tt and ff, so the divider draws nothing there

* wire loads
CwNW  NW  VSS 10f
.ends rawmul_wellbias_drive

.subckt rawmul_wellbias VDD VSS VC NW
XSENSE  VDD   VSS   VC    NW    G     rawmul_wellbias_sense
XDRIVE  VDD   VSS   G     NW    rawmul_wellbias_drive
.ends rawmul_wellbias
