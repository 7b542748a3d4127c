* ----------------------------------------------------------------------
* rawmul_core.spice    Adders and squarer, the drawn block
* ----------------------------------------------------------------------

.subckt rawmul_core VDD VSS VDDQ VSSQ NW XP XN YP YN L R

* sums and differences, each -(a + b)/2
XA1P VDD VSS NW XN YN V1P rawmul_adder
XA1N VDD VSS NW XP YP V1N rawmul_adder
XA2P VDD VSS NW XN YP V2P rawmul_adder
XA2N VDD VSS NW XP YN V2N rawmul_adder

* squarer on its own rails
XSQ VDD VSS VDDQ VSSQ NW V1P V1N V2P V2N L R rawmul_squarer
.ends rawmul_core
