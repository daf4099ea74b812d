* ----------------------------------------------------------------------------------------------
* slicer.inc: whole slicer with its bench supplies
* ----------------------------------------------------------------------------------------------
* Nodes the including deck drives: CLK, CAL_REQ, VOS (servo), VPIN (signal on the pins).
* RST_N rises at 5 ns, PD falls at 10 ns.
* Whole-circuit decks: reltol 1e-3, the one loosening; trtol as XSPICE cuts it (1); each tran
* caps its step at 20 ps, under the fastest regeneration in the circuit (about 24 ps, R20).
.option reltol=1e-3
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
* Power-up: VDD rises from 0 V in 1 ns, so the operating point is at 0 V. With VDD on there,
* Newton found none for some seeds at ss (PSP has no limiting; doc/notes/bench-operating-point.md).
* vdd_t0: VDD at 0 s; the drift decks set it to VDD (benches/drift.inc).
.param vdd_t0=0
VDD VDD 0 pwl(0 {vdd_t0} 1n {vdd})
VSS VSS 0 0
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
IB VDD IBIAS pwl(0 0 10n 0 10.03n 10u)
* Wire and pad of the lane's bias line: an ideal source into gates alone stopped seeds with
* 'timestep too small' at IBIAS (doc/notes/bench-timestep-too-small.md).
CIB IBIAS 0 100f
* lane's sources: 200 ohm each side at vcm; DITH from a deck's dither (benches/servo.inc), else 0
RDITH DITH 0 1meg
EP INPS 0 vol = 'vcm + (v(VOS) + v(VPIN) + v(DITH))/2'
EN INNS 0 vol = 'vcm - (v(VOS) + v(VPIN) + v(DITH))/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDD VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKEN PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
VHALF VHALF 0 {vdd/2}
* Wells as a long PD leaves them, on VDD: at the operating point d_cosim's outputs are still
* low, PD_A among them, so the PD ties were off and the wells started at 0.83 V at tt, below
* VREST. A bench switch holds them on VDD until 1 ns, then opens (1e15 ohm).
VWI WI 0 pwl(0 1 1n 1 1.01n 0)
SWI1 xana.w1 VDD WI 0 swinit
SWI2 xana.w2 VDD WI 0 swinit
.model swinit sw(vt=0.5 vh=0 ron=1 roff=1e15)
