* drift: offset drift over 100 us after READY with the clock stopped (hold leakage, R7).
* The whole slicer as in the wake bench (papcal_analog + the synthesised sequencer in d_cosim).
* Run 1: a bench offset voff inside the input short (on XM1, by alter) large enough that the loop
* leaves one well near VLO (figure w_lo_mv: that well's distance above VLO, to be <= 10 mV).
* Run 2: no bench offset. In each run: wake (PD falls at 10 ns), the servo measures the offset after
* READY (430-686 ns), the clock stops low from 690 ns for 100 us, then runs again and the servo
* measures it once more (100.70-100.956 us). scripts/drift.tcl prints drift_mv, the larger change.
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.include benches/servo.inc
.include benches/drift_clk.inc
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
VREQ CAL_REQ 0 0
IB VDD IBIAS 10u
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0
+ 100.6999u 0 100.7u 1m 100.7479u 1m 100.748u 0.1m 100.9559u 0.1m 100.956u 0)
Xservo DOUT STEP G VOS servo
EP INPS 0 vol = 'vcm + v(VOS)/2'
EN INNS 0 vol = 'vcm - v(VOS)/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDD VSS INP INN IBIAS DOUT DOUTB PD_A CLKL PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKL PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
VHALF VHALF 0 {vdd/2}
.save v(VOS) v(READY) v(xana.w1) v(xana.w2) v(xana.vlo) v(VHALF)
.control
set wr_singlescale
set wr_vecnames
* run 1: bench offset
alter @n.xana.xcore.xpre.xm1.nsg13_lv_nmos[delvto] = 25m
tran 2n 101u 0 50n
meas tran w1a find v(xana.w1) at=680n
meas tran w2a find v(xana.w2) at=680n
meas tran vloa find v(xana.vlo) at=680n
let w_lo_mv = (min(w1a, w2a) - vloa)*1e3
echo "w_lo_mv = $&w_lo_mv"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
let win = (time gt 429n) and (time lt 686n)
wrdata servo_d1_before.dat vos rail win
let win = (time gt 100.699u) and (time lt 100.956u)
wrdata servo_d1_after.dat vos rail win
* run 2: no bench offset
reset
alter @n.xana.xcore.xpre.xm1.nsg13_lv_nmos[delvto] = 0
tran 2n 101u 0 50n
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
let win = (time gt 429n) and (time lt 686n)
wrdata servo_d0_before.dat vos rail win
let win = (time gt 100.699u) and (time lt 100.956u)
wrdata servo_d0_after.dat vos rail win
.endc
.end
