* ----------------------------------------------------------------------------------------------
* papcal_core: preamp and latch, the drawn leaf
* ----------------------------------------------------------------------------------------------
.subckt papcal_core VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL
Xpre VDD VSS INP INN CAL VBN OUTP OUTN W1 W2 papcal_preamp
Xsa VDD VSS OUTN OUTP CLK CLKEN CLKL SP SN papcal_strongarm
.ends papcal_core
