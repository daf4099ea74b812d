* papcal_core: preamp + StrongARM, the leaf that is drawn and extracted.
* Until it is drawn, the wires between the two carry estimated loads (ideal C, removed once drawn):
* about 20 um of Metal1/Metal2 each at ~0.15 fF/um.
.subckt papcal_core VDD VSS INP INN CAL CLKL VBN W1 W2 SP SN
Xpre VDD VSS INP INN CAL VBN OUTP OUTN W1 W2 papcal_preamp
Xsa VDD VSS OUTN OUTP CLKL SP SN papcal_strongarm
Cw_outp OUTP VSS 3f    ; estimated wire, preamp -> StrongARM
Cw_outn OUTN VSS 3f
Cw_sp SP VSS 2f        ; estimated wire, StrongARM -> SR latch
Cw_sn SN VSS 2f
.ends papcal_core
