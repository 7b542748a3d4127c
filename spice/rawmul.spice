* ----------------------------------------------------------------------
* rawmul.spice    RAWMUL channel, inverter quarter-square multiplier
* ----------------------------------------------------------------------

.include spice/rawmul_vcgen.spice
.include spice/rawmul_wellbias.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_inamp.spice
.include spice/rawmul_polinv.spice
.include spice/rawmul_adder.spice
.include spice/rawmul_squarer.spice
.include spice/rawmul_core.spice
.include spice/rawmul_trimdac.spice
.include spice/rawmul_tia.spice
.include spice/rawmul_outbuf.spice

* The channel with every feedback loop opened at a pair of pins, so that
* the loop bench breaks each loop on this same netlist.
.subckt rawmul_open VDD VSS X Y VC RANGE T0 T1 T2 T3 T4 T5 OUTP OUTN
+ OUTL FBL OUTR FBR NLSA NLS

* references, n-well bias of the inverters
XVC   VDD VSS NW VC rawmul_vcgen
XWB   VDD VSS VC NW rawmul_wellbias
XBIAS VDD VSS NW VC NB PB NLS NLSA rawmul_bias

* front end, the X amplifier stays in the standard range
XINX  VDD VSS NW X XN VSS rawmul_inamp
XINY  VDD VSS NW Y YN RANGE rawmul_inamp
XPOLX VDD VSS NW XN XP rawmul_polinv
XPOLY VDD VSS NW YN YP rawmul_polinv

* multiplier core and offset trim
XCORE VDD VSS NW XP XN YP YN L R rawmul_core
XDAC  VDD VSS NW VC L R NB T0 T1 T2 T3 T4 T5 rawmul_trimdac

* current to voltage, current into L lowers OUTN
XTIAL VDD VSS NW L OUTL FBL NLS rawmul_tia
XTIAR VDD VSS NW R OUTR FBR NLS rawmul_tia

* output followers
XBUFN VDD VSS OUTL OUTN PB rawmul_outbuf
XBUFP VDD VSS OUTR OUTP PB rawmul_outbuf
.ends rawmul_open

* loops closed, TIA output to feedback and servo output to NLS
.subckt rawmul VDD VSS X Y VC RANGE T0 T1 T2 T3 T4 T5 OUTP OUTN
XOPEN VDD VSS X Y VC RANGE T0 T1 T2 T3 T4 T5 OUTP OUTN
+ OUTL OUTL OUTR OUTR NLS NLS rawmul_open
.ends rawmul
