* ----------------------------------------------------------------------------------------------
* pd_circuit.inc: circuit of the two pd benches
* ----------------------------------------------------------------------------------------------
* Analog blocks on VDDA, the d_cosim sequencer on VDD.
* The slicer wakes from 10 ns and is calibrating when PD rises at 300 ns.
* Whole-circuit decks: reltol 1e-3, the one loosening; trtol as XSPICE cuts it (1); each tran
* caps its step at 20 ps, under the fastest regeneration in the circuit (about 24 ps, R20).
.option reltol=1e-3
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.param tclk=2n
VDD VDD 0 {vdd}
VSS VSS 0 0
VDDA VDDA 0 {vdd}
VCLKR CLKR 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
BCLK CLK 0 V = v(CLKR)*(time < tstop ? 1 : 0)
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0 300n 0 300.03n {vdd})
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
VREQ CAL_REQ 0 0
IB VDDA IBIAS pwl(0 10u 300n 10u 300.1n 0)
* Wire and pad of the lane's bias line: an ideal source into gates alone stopped seeds with
* 'timestep too small' at IBIAS (doc/notes/bench-timestep-too-small.md).
CIB IBIAS 0 100f
VCM VCMX 0 {vcm}
RSP VCMX INP 200
RSN VCMX INN 200
Xana VDDA VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKEN PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
.save i(VDDA) v(PD_A)
