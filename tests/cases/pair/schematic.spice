* pair case: schematic core, XM1 one device of 4 fingers (written for tests/tcl/pair.test)
.subckt papcal_preamp VDD VSS INP INN CAL VBN OUTP OUTN W1 W2
XSP_N GP CALB INP VSS sg13_lv_nmos w=2u l=0.13u
XJP_N GP CAL CMX VSS sg13_lv_nmos w=1u l=0.13u
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4
XM2 OUTP GN TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4
.ends papcal_preamp
.subckt papcal_core VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL
Xpre VDD VSS INP INN CAL VBN OUTP OUTN W1 W2 papcal_preamp
.ends papcal_core
