* ----------------------------------------------------------------------
* rawmul_squarer.spice    Four split-gate inverters of the core
* ----------------------------------------------------------------------
* L - R = (bn + bp)(v1^2 - v2^2). Each inverter has 16 fingers. The P
* side is the unit finger. The N side is a stack of four 4/0.15 devices,
* the unit's beta at four times its gate area, which cuts the NMOS
* flicker noise. The P sources sit on VDDQ and the N sources on VSSQ,
* which rawmul_sqbias sets so that every finger idles near 3 uA, where
* the squarer's fourth-order term changes sign; at that density K
* follows temperature alone, and sixteen fingers hold full scale.

.subckt rawmul_squarer VDD VSS VDDQ VSSQ NW V1P V1N V2P V2N L R

* A: P on V1P, N on V2P, into L
XMPA1 L   V1P PA  NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMPA2 PA  V1P VDDQ NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMNA1 L   V2P NA1  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNA2 NA1 V2P NA2  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNA3 NA2 V2P NA3  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNA4 NA3 V2P VSSQ VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* B: P on V1N, N on V2N, into L
XMPB1 L   V1N PB  NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMPB2 PB  V1N VDDQ NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMNB1 L   V2N NB1  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNB2 NB1 V2N NB2  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNB3 NB2 V2N NB3  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNB4 NB3 V2N VSSQ VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* C: P on V2P, N on V1P, into R
XMPC1 R   V2P PC  NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMPC2 PC  V2P VDDQ NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMNC1 R   V1P NC1  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNC2 NC1 V1P NC2  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNC3 NC2 V1P NC3  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNC4 NC3 V1P VSSQ VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* D: P on V2N, N on V1N, into R
XMPD1 R   V2N PD  NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMPD2 PD  V2N VDDQ NW sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMND1 R   V1N ND1  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMND2 ND1 V1N ND2  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMND3 ND2 V1N ND3  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMND4 ND3 V1N VSSQ VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

.ends rawmul_squarer
