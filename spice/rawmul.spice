* ----------------------------------------------------------------------
* rawmul.spice    RAWMUL channel, inverter quarter-square multiplier
* ----------------------------------------------------------------------

.include spice/rawmul_vcgen.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_inamp.spice
.include spice/rawmul_inamp_range.spice
.include spice/rawmul_polinv.spice
.include spice/rawmul_adder.spice
.include spice/rawmul_squarer.spice
.include spice/rawmul_core.spice
.include spice/rawmul_trimdac.spice
.include spice/rawmul_tia.spice
.include spice/rawmul_outbuf.spice
.include spice/rawmul_wellbias.spice
.include spice/rawmul_sqbias.spice

* The channel with every feedback loop opened at a pair of pins, so that
* the loop bench breaks each loop on this same netlist, and the core's
* well NWC brought out for the benches.
.subckt rawmul_open VDD VSS X Y VC RANGE T0 T1 T2 T3 T4 T5 OUTP OUTN
+ OUTL FBL OUTR FBR NLSA NLS WELLA WELL NWC
+ GPA GP GNA GN RPA RP RNA RN PRA PR NQA NQ

* references; every n-well outside the core is strapped to VDD
XVC   VDD VSS VDD VC rawmul_vcgen
XBIAS VDD VSS VDD VC NB PB NLS NLSA rawmul_bias

* front end, the range switch is on Y alone
* X's positive phase is X itself, which takes one inverting stage and its
* compression out of the x path. Y keeps its phase inverter, so that yp
* passes the same stages in both ranges.
XINX  VDD VSS VDD X XN rawmul_inamp
XINY  VDD VSS VDD Y YN RANGE rawmul_inamp_range
XPOLY VDD VSS VDD YN YP rawmul_polinv

* multiplier core and offset trim
XCORE VDD VSS VDDQ VSSQ NWC X XN YP YN L R rawmul_core
XDREF VDD VSS VDDQ VSSQ NWC VC VA NB PRA PR NQA NQ rawmul_trimdac_ref
XDARR VDD VSS L R PR T0 T1 T2 T3 T4 T5 rawmul_trimdac_array

* squarer rails at the least cubic error, and the core's well bias, forward at slow
* and cold only
XSQB  VDD VSS NWC VC NB VDDQ VSSQ VA GPA GP GNA GN RPA RP RNA RN rawmul_sqbias_open
XWBS  VDD VSS VC NWC WELLA rawmul_wellbias_sense
XWBD  VDD VSS WELL NWC rawmul_wellbias_drive

* current to voltage, current into L lowers OUTN
XTIAL VDD VSS VDD L OUTL FBL NLS rawmul_tia
XTIAR VDD VSS VDD R OUTR FBR NLS rawmul_tia

* output followers
XBUFN VDD VSS OUTL OUTN PB rawmul_outbuf
XBUFP VDD VSS OUTR OUTP PB rawmul_outbuf
.ends rawmul_open

* loops closed: TIA output to feedback, servo output to NLS, well sense
* to its drive, each rail's follower and set point, and the trim DAC's
* replica and drive servos
.subckt rawmul VDD VSS X Y VC RANGE T0 T1 T2 T3 T4 T5 OUTP OUTN
XOPEN VDD VSS X Y VC RANGE T0 T1 T2 T3 T4 T5 OUTP OUTN
+ OUTL OUTL OUTR OUTR NLS NLS WELL WELL NWC
+ GP GP GN GN RP RP RN RN PR PR NQ NQ rawmul_open
.ends rawmul
