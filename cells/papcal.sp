* ----------------------------------------------------------------------------------------------
* papcal: the slicer macro above its leaves
* ----------------------------------------------------------------------------------------------
* Included by decks; signoff lists only the leaves. The pd benches put papcal_analog on its own
* supply to read the analog blocks' current alone.
.subckt papcal_analog VDD VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
Xpump VDD VSS SP SN CLKL CAL GEAR PD_A VBN VREST W1 W2 VLO papcal_pump
Xhold VDD VSS W1 W2 VLO VREST VLOR PRESET PD_A CAL papcal_wellhold
.ends papcal_analog

.subckt papcal VDD VSS INP INN CLK IBIAS PD RST_N CAL_REQ DOUT DOUTB READY CAL_ERR
Xana VDD VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKEN PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq
.ends papcal
