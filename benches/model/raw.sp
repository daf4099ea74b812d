* ----------------------------------------------------------------------------------------------
* raw.sp: offset of the whole analog slicer, wells forced
* ----------------------------------------------------------------------------------------------
* The kit's mismatch is drawn device by device in the order the netlist is expanded, so a die
* is the same only in a deck that expands the same devices first: papcal_analog comes first
* here, as in benches/slicer.inc (benches/model/wake.sp), and nothing before it draws.
* Sequencer outputs as after READY (PD_A, PRESET, CAL low; CLKEN high); wells forced to W1V, W2V.
* No operating point (uic): every node starts at 0 V, VDD rises in 1 ns with PD_A high, then
* PRESET and CAL clear the two wake latches as in a wake. Newton found no operating point with
* the bias on (PSP has no limiting), and ngspice's fallback stopped at ss seeds 3 and 5
* (doc/notes/bench-operating-point.md).
* Servo: 4, 1, 0.3, 0.1 mV for 12, 8, 8, 84 cycles; stop at 228 ns. Not offset_raw.sp's halving
* steps: after this power-up the offset still moves for about 100 ns (up to 0.15 mV at ff).
* Step cap 20 ps, as the whole-circuit decks (benches/slicer.inc).
.param w1v={vdd-0.2} w2v={vdd-0.2}
.param tclk=2n n4=12 n1=8 n03=8 nfine=84
.param t1={n4*tclk+0.25n} t03={(n4+n1)*tclk+0.25n} tf={(n4+n1+n03)*tclk+0.25n}
.include cells/papcal.sp
.include benches/servo.inc
VDD VDD 0 pwl(0 0 1n {vdd})
VSS VSS 0 0
IB VDD IBIAS pwl(0 0 2n 0 2.03n 10u)
EP INPS 0 vol = 'vcm + v(VOS)/2'
EN INNS 0 vol = 'vcm - v(VOS)/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDD VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR papcal_analog
VPDA PD_A 0 pwl(0 0 1n {vdd} 2n {vdd} 2.03n 0)
VCLKEN CLKEN 0 pwl(0 0 1n {vdd})
VPRE PRESET 0 pwl(0 0 2.2n 0 2.23n {vdd} 2.4n {vdd} 2.43n 0)
VCAL CAL 0 pwl(0 0 2.2n 0 2.23n {vdd} 2.4n {vdd} 2.43n 0)
VGEAR GEAR 0 0
VW1 xana.w1 0 {w1v}
VW2 xana.w2 0 {w2v}
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VSTEP STEP 0 pwl(0 4m {t1-50p} 4m {t1+50p} 1m {t03-50p} 1m {t03+50p} 0.3m {tf-50p} 0.3m {tf+50p} 0.1m)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
CLP DOUT 0 10f
CLN DOUTB 0 10f
.save v(VOS) v(DOUT)
.control
tran 2n 228n 0 20p uic
linearize V(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
let win = (time gt 0.1n) and (time lt 228n)
set wr_singlescale
set wr_vecnames
wrdata servo_offset_mv.dat vos rail win
.endc
.end
