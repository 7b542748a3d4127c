* ----------------------------------------------------------------------
* rawmul_trimdac.spice    6-bit offset-trim current steering DAC
* ----------------------------------------------------------------------
* Bit k steers 2^k PMOS units and 2^k NMOS units between L and R, and one
* more pair of units is held at the low state, so I(L) - I(R) =
* 4 Iu (code - 32) and code 32 is the zero level. The common-mode current
* does not depend on the code. Iu follows a replica of the squarer's
* full-scale current, so one step follows full scale over the corners.
* Every unit is four W=2 L=2 devices in series (1/4 square, 16 um2), which
* keeps the unit mismatch near 1 % at the strong-inversion density.
* Cascodes and steering switches are scaled by bit to share the headroom.

* ----------------------------------------------------------------------
* Units and binary groups
* ----------------------------------------------------------------------
.subckt rawmul_trimdac_nunit D G VSS
XM1 D  G S1  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 S1 G S2  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 S2 G S3  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 S3 G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rawmul_trimdac_nunit

.subckt rawmul_trimdac_punit D G VDD
XM1 D  G S1  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 S1 G S2  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 S2 G S3  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rawmul_trimdac_punit

.subckt rawmul_trimdac_n2 D G VSS
XU1 D G VSS rawmul_trimdac_nunit
XU2 D G VSS rawmul_trimdac_nunit
.ends rawmul_trimdac_n2

.subckt rawmul_trimdac_n4 D G VSS
XU1 D G VSS rawmul_trimdac_n2
XU2 D G VSS rawmul_trimdac_n2
.ends rawmul_trimdac_n4

.subckt rawmul_trimdac_n8 D G VSS
XU1 D G VSS rawmul_trimdac_n4
XU2 D G VSS rawmul_trimdac_n4
.ends rawmul_trimdac_n8

.subckt rawmul_trimdac_n16 D G VSS
XU1 D G VSS rawmul_trimdac_n8
XU2 D G VSS rawmul_trimdac_n8
.ends rawmul_trimdac_n16

.subckt rawmul_trimdac_p2 D G VDD
XU1 D G VDD rawmul_trimdac_punit
XU2 D G VDD rawmul_trimdac_punit
.ends rawmul_trimdac_p2

.subckt rawmul_trimdac_p4 D G VDD
XU1 D G VDD rawmul_trimdac_p2
XU2 D G VDD rawmul_trimdac_p2
.ends rawmul_trimdac_p4

.subckt rawmul_trimdac_p8 D G VDD
XU1 D G VDD rawmul_trimdac_p4
XU2 D G VDD rawmul_trimdac_p4
.ends rawmul_trimdac_p8

.subckt rawmul_trimdac_p16 D G VDD
XU1 D G VDD rawmul_trimdac_p8
XU2 D G VDD rawmul_trimdac_p8
.ends rawmul_trimdac_p16

.subckt rawmul_trimdac_ncas CN VSS
XM1 CN CN C1  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 C1 CN C2  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 C2 CN C3  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 C3 CN C4  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 C4 CN C5  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 C5 CN C6  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 C6 CN C7  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 C7 CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rawmul_trimdac_ncas

.subckt rawmul_trimdac_pcas CP VDD
XM1 CP CP D1  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 D1 CP D2  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 D2 CP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rawmul_trimdac_pcas

* ----------------------------------------------------------------------
* One bit: complement inverter, cascodes, steering pairs
* ----------------------------------------------------------------------
.subckt rawmul_trimdac_switch VDD VSS L R T SRC SNK CP CN wcp=1 wcn=1 wsp=1
* complement, a logic inverter of single devices; a series pair here
* leaves its mid node on leakage alone, which stalls every DC solution
XMN TB T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP TB T VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascodes hide the large source and sink drains from L and R, which
* the triode switches would otherwise connect straight to them.
XCP PC CP SRC VDD sky130_fd_pr__pfet_01v8 w={wcp} l=0.15 ad={0.29*wcp} as={0.29*wcp} pd={2*wcp+0.58} ps={2*wcp+0.58}
XCN NC CN SNK VSS sky130_fd_pr__nfet_01v8 w={wcn} l=0.15 ad={0.29*wcn} as={0.29*wcn} pd={2*wcn+0.58} ps={2*wcn+0.58}

* source to L for T high, sink from R for T high
XSPL L TB PC VDD sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XSPR R T  PC VDD sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XSNL L TB NC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNR R T  NC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CwTB  TB  VSS 2f
CwSRC SRC VSS 2f
CwSNK SNK VSS 2f
CwPC  PC  VSS 2f
CwNC  NC  VSS 2f
.ends rawmul_trimdac_switch

* ----------------------------------------------------------------------
* Replica drive, VP and VM about VC
* ----------------------------------------------------------------------
* four 550 ohm segments, the TIA's resistor
.subckt rawmul_trimdac_string A B VSS
XR1 A  n1 VSS sky130_fd_pr__res_high_po_1p41 l=1.18
XR2 n1 n2 VSS sky130_fd_pr__res_high_po_1p41 l=1.18
XR3 n2 n3 VSS sky130_fd_pr__res_high_po_1p41 l=1.18
XR4 n3 B  VSS sky130_fd_pr__res_high_po_1p41 l=1.18
.ends rawmul_trimdac_string

* dV is a fixed share of VDD - VC, set by the ratio of the tap strings to
* the drive string. The drive servo's output NQO and the mirror gates NQ
* are separate ports so that a loop bench can break the loop between them.
.subckt rawmul_trimdac_drive VDD VSS VC VA NB VP VM NQO NQ

* drive current (VDD - VC)/R, with Q held at VC
XRT1     VDD   t1    VSS  rawmul_trimdac_string
XRT2     t1    t2    VSS  rawmul_trimdac_string
XRT3     t2    t3    VSS  rawmul_trimdac_string
XRT4     t3    t4    VSS  rawmul_trimdac_string
XRT5     t4    t5    VSS  rawmul_trimdac_string
XRT6     t5    t6    VSS  rawmul_trimdac_string
XRT7     t6    t7    VSS  rawmul_trimdac_string
XRT8     t7    t8    VSS  rawmul_trimdac_string
XRT9     t8    t9    VSS  rawmul_trimdac_string
XRT10    t9    t10   VSS  rawmul_trimdac_string
XRT11    t10   t11   VSS  rawmul_trimdac_string
XRT12    t11   t12   VSS  rawmul_trimdac_string
XRT13    t12   t13   VSS  rawmul_trimdac_string
XRT14    t13   t14   VSS  rawmul_trimdac_string
XRT15    t14   t15   VSS  rawmul_trimdac_string
XRT16    t15   t16   VSS  rawmul_trimdac_string
XRT17    t16   t17   VSS  rawmul_trimdac_string
XRT18    t17   t18   VSS  rawmul_trimdac_string
XRT19    t18   t19   VSS  rawmul_trimdac_string
XRT20    t19   Q     VSS  rawmul_trimdac_string
XQS1    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS2    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS3    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS4    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS5    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS6    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS7    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS8    Q     NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* taps, half the drive current through 8.8 kohm each side of VC
* The string is tapped at VC, so the main VC node carries only the
* difference of the two copies.
XDS1    VM    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS2    VM    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS3    VM    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS4    VM    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDM1    DG    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDM2    DG    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDM3    DG    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDM4    DG    NQ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1    DG    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2    DG    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3    DG    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP4    DG    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDQ1    VP    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDQ2    VP    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDQ3    VP    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDQ4    VP    DG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRU1     VP    u1    VSS  rawmul_trimdac_string
XRU2     u1    u2    VSS  rawmul_trimdac_string
XRU3     u2    u3    VSS  rawmul_trimdac_string
XRU4     u3    u4    VSS  rawmul_trimdac_string
XRU5     u4    u5    VSS  rawmul_trimdac_string
XRU6     u5    u6    VSS  rawmul_trimdac_string
XRU7     u6    u7    VSS  rawmul_trimdac_string
XRU8     u7    VA    VSS  rawmul_trimdac_string
XRD1     VA    d1    VSS  rawmul_trimdac_string
XRD2     d1    d2    VSS  rawmul_trimdac_string
XRD3     d2    d3    VSS  rawmul_trimdac_string
XRD4     d3    d4    VSS  rawmul_trimdac_string
XRD5     d4    d5    VSS  rawmul_trimdac_string
XRD6     d5    d6    VSS  rawmul_trimdac_string
XRD7     d6    d7    VSS  rawmul_trimdac_string
XRD8     d7    VM    VSS  rawmul_trimdac_string

* drive servo, Q against VC
* The pair runs from NB, so its gain and slew do not follow the corner.
XTQ1    tq    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQ2    tq    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQA     YQ    Q     tq    VSS  sky130_fd_pr__nfet_01v8 w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XQB     NQO   VC    tq    VSS  sky130_fd_pr__nfet_01v8 w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XQPD    YQ    YQ    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQPO    NQO   YQ    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XQCC    NQ    Q     sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire loads
CwVP  VP  VSS 5f
CwVM  VM  VSS 5f
CwQ   Q   VSS 5f
CwNQ  NQ  VSS 5f
CwNQO NQO VSS 2f
CwYQ  YQ  VSS 2f
.ends rawmul_trimdac_drive

* ----------------------------------------------------------------------
* Unit current reference
* ----------------------------------------------------------------------
* M sinks In(VC + dV) + In(VC - dV) - 2 Ip(VC) of two-finger squarer
* copies, the N half of the squarer's full-scale current, and PR is
* servoed until its sources put that current back into M at VC.
* The replica's output is the small difference of large currents, so a
* trip-point offset between it and VC moves it in the first order and dV
* only in the second. dV is twice the squarer's full-scale drive, which
* cuts that share by four, and the copies are of two fingers to hold the
* current at that dV; the corner ratios of the replica current stay
* within 3 %.
.subckt rawmul_trimdac_ref VDD VSS VDDQ VSSQ NW VC VA NB PRO PR NQO NQ

XDRV    VDD   VSS   VC    VA    NB    VP    VM    NQO   NQ    rawmul_trimdac_drive

* squarer replica on the squarer's rails and well, N at VA -+ dV, P at VA
XRNA1   M     VP    na1   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNA2   na1   VP    na2   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNA3   na2   VP    na3   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNA4   na3   VP    VSSQ  VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNB1   M     VM    nm1   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNB2   nm1   VM    nm2   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNB3   nm2   VM    nm3   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNB4   nm3   VM    VSSQ  VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP1    M     VA    rpa   NW   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRP2    rpa   VA    VDDQ  NW   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* replica servo, M against VC
* Eight NB tails slew PR and its 26 large gates within 300 ns at tt.
XTS1    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS2    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS3    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS4    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS5    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS6    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS7    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS8    ts    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA     Y     M     ts    VSS  sky130_fd_pr__nfet_01v8 w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB     PRO   VC    ts    VSS  sky130_fd_pr__nfet_01v8 w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPD    Y     Y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPO    PRO   Y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
* The 8.8 kohm in series with the Miller cap puts a zero near the second
* pole at M, for the loop's margin at ff hot (RAWMUL design notes,
* note 41).
XSCC    PR    mz    sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRZ1    mz    mz1   VSS  rawmul_trimdac_string
XRZ2    mz1   mz2   VSS  rawmul_trimdac_string
XRZ3    mz2   mz3   VSS  rawmul_trimdac_string
XRZ4    mz3   M     VSS  rawmul_trimdac_string

* sources into M, 13.85 copies of the PR line
* W=4 L=4 keeps the PR mirror's mismatch near 1 %.
* The count sets the unit step against full scale: 21 copies gave a span
* of 60 / 54 / 87 % at tt / ss cold / ff hot, and the last copy's width
* centres the corner spread in the window of 80 to 126 %.
XMS1     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9     M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS10    M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS11    M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS12    M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS13    M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS14    M     PR    VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.4 l=4   ad=0.99 as=0.99 pd=7.38 ps=7.38

* wire loads
CwM   M   VSS 10f
CwPR  PR  VSS 5f
CwPRO PRO VSS 2f
CwY   Y   VSS 2f
.ends rawmul_trimdac_ref

* ----------------------------------------------------------------------
* Mirrors, units and steering
* ----------------------------------------------------------------------
.subckt rawmul_trimdac_array VDD VSS L R PR T0 T1 T2 T3 T4 T5

* NMOS reference, 12 PR copies into 28 W=4 L=4 diodes
XPM1   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM2   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM3   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM4   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM5   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM6   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM7   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM8   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM9   NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM10  NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM11  NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM12  NS PR VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND1   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND3   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND4   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND5   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND6   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND7   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND8   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND9   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND10  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND11  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND12  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND13  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND14  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND15  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND16  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND17  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND18  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND19  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND20  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND21  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND22  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND23  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND24  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND25  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND26  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND27  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XND28  NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference, 24 NS copies into 24 W=4 L=4 diodes
* A W=4 L=4 device is worth four units at the units' density, so Iu is
* near 0.37 uA at tt. Four times the area of a W=2 L=2 device brings the
* diode and mirror mismatch near 1.5 %, for about 40 % more gate load on
* NS and PB.
XMA1   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA6   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA7   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA8   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA9   PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA10  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA11  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA12  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA13  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA14  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA15  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA16  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA17  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA18  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA19  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA20  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA21  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA22  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA23  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA24  PB NS VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD1   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD3   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD4   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD5   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD6   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD7   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD8   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD9   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD10  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD11  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD12  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD13  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD14  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD15  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD16  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD17  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD18  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD19  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD20  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD21  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD22  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD23  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD24  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode bias, two single devices into two chains of 8 in series
XPCN1 CN PB VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCN2 CN PB VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN1 CN VSS rawmul_trimdac_ncas
XCN2 CN VSS rawmul_trimdac_ncas

* PMOS cascode bias, two single devices into four chains of 3 in series
XNCP1 CP NS VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCP2 CP NS VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP1 CP VDD rawmul_trimdac_pcas
XCP2 CP VDD rawmul_trimdac_pcas
XCP3 CP VDD rawmul_trimdac_pcas
XCP4 CP VDD rawmul_trimdac_pcas

* sources
XS0  SRC0 PB VDD rawmul_trimdac_punit
XS1  SRC1 PB VDD rawmul_trimdac_p2
XS2  SRC2 PB VDD rawmul_trimdac_p4
XS3  SRC3 PB VDD rawmul_trimdac_p8
XS4  SRC4 PB VDD rawmul_trimdac_p16
XS5A SRC5 PB VDD rawmul_trimdac_p16
XS5B SRC5 PB VDD rawmul_trimdac_p16
XSZ  SRCZ PB VDD rawmul_trimdac_punit

* sinks
XK0  SNK0 NS VSS rawmul_trimdac_nunit
XK1  SNK1 NS VSS rawmul_trimdac_n2
XK2  SNK2 NS VSS rawmul_trimdac_n4
XK3  SNK3 NS VSS rawmul_trimdac_n8
XK4  SNK4 NS VSS rawmul_trimdac_n16
XK5A SNK5 NS VSS rawmul_trimdac_n16
XK5B SNK5 NS VSS rawmul_trimdac_n16
XKZ  SNKZ NS VSS rawmul_trimdac_nunit

* steering
XW0 VDD VSS L R T0 SRC0 SNK0 CP CN rawmul_trimdac_switch wcp=1 wcn=1 wsp=1
XW1 VDD VSS L R T1 SRC1 SNK1 CP CN rawmul_trimdac_switch wcp=1 wcn=1 wsp=1
XW2 VDD VSS L R T2 SRC2 SNK2 CP CN rawmul_trimdac_switch wcp=1 wcn=1 wsp=1
XW3 VDD VSS L R T3 SRC3 SNK3 CP CN rawmul_trimdac_switch wcp=2 wcn=1 wsp=1
XW4 VDD VSS L R T4 SRC4 SNK4 CP CN rawmul_trimdac_switch wcp=4 wcn=2 wsp=2
XW5 VDD VSS L R T5 SRC5 SNK5 CP CN rawmul_trimdac_switch wcp=8 wcn=4 wsp=4

* zero level, one unit pair held low: source to R, sink from L
XWZ VDD VSS L R VSS SRCZ SNKZ CP CN rawmul_trimdac_switch wcp=1 wcn=1 wsp=1

* wire loads
CwL  L  VSS 5f
CwR  R  VSS 5f
CwPR PR VSS 5f
CwPB PB VSS 5f
CwNS NS VSS 5f
CwCP CP VSS 5f
CwCN CN VSS 5f
CwT0 T0 VSS 2f
CwT1 T1 VSS 2f
CwT2 T2 VSS 2f
CwT3 T3 VSS 2f
CwT4 T4 VSS 2f
CwT5 T5 VSS 2f
.ends rawmul_trimdac_array

* ----------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------
* A loop bench builds the DAC from these two with a servo opened at
* PRO/PR or NQO/NQ.
.subckt rawmul_trimdac VDD VSS VDDQ VSSQ NW VC VA L R NB T0 T1 T2 T3 T4 T5
XREF VDD VSS VDDQ VSSQ NW VC VA NB PR PR NQ NQ rawmul_trimdac_ref
XARR VDD VSS L R PR T0 T1 T2 T3 T4 T5 rawmul_trimdac_array
CwNB NB VSS 5f
.ends rawmul_trimdac
