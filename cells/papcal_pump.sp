* placeholder papcal_pump
.subckt papcal_pump VDD VSS
R1 VDD VSS 1meg
.ends
