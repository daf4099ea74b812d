* papcal: the slicer macro, the level above the leaves (.included by decks; only leaves are listed
* in signoff). One supply for analog and logic.
*
* papcal_analog holds every analog block; papcal adds the sequencer. The pd bench instantiates the
* two halves on separate supplies to read the analog blocks' current alone.
.subckt papcal_analog VDD VSS INP INN IBIAS DOUT DOUTB PD_A CLKL PRESET CAL GEAR
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
Xcore VDD VSS INP INN CAL CLKL VBN W1 W2 SP SN papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
Xpump VDD VSS DOUT DOUTB CLKL CAL GEAR PD_A VBN VREST W1 W2 VLO papcal_pump
Xhold VDD VSS W1 W2 VLO VREST VLOR PRESET PD_A papcal_wellhold
.ends papcal_analog

.subckt papcal VDD VSS INP INN CLK IBIAS PD RST_N CAL_REQ DOUT DOUTB READY CAL_ERR
Xana VDD VSS INP INN IBIAS DOUT DOUTB PD_A CLKL PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKL PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq
.ends papcal
