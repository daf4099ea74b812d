* drift: offset drift over 100 us after READY with the clock stopped (hold leakage, R7).
* Two slicers (papcal_analog) on one synthesised sequencer in d_cosim (only one co-simulation can
* run in an ngspice process): slicer 1 has a bench offset of 38 mV inside its input short (on XM1, by
* alter), about 0.9 of the fast corner's range, so the loop leaves one of its wells near VLO (figure
* w_lo_mv: |that well - VLO|, to be <= 10 mV); slicer 2 has none. The sequencer takes
* slicer 1's decisions; both slicers share its PD_A, CLKL, PRESET, CAL and GEAR.
* Wake (PD falls at 10 ns); the servos measure each offset after READY (430-686 ns); the clock stops
* low from 690 ns for 100 us, then runs again and the servos measure once more (100.70-100.956 us).
* scripts/drift.tcl prints drift_mv, the larger change of the two slicers.
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.include benches/servo.inc
.include benches/drift_clk.inc
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
VREQ CAL_REQ 0 0
IB1 VDD IBIAS1 10u
IB2 VDD IBIAS2 10u
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0
+ 100.6999u 0 100.7u 1m 100.7479u 1m 100.748u 0.1m 100.9559u 0.1m 100.956u 0)
Xservo1 DOUT1 STEP G VOS1 servo
Xservo2 DOUT2 STEP G VOS2 servo
EP1 INPS1 0 vol = 'vcm + v(VOS1)/2'
EN1 INNS1 0 vol = 'vcm - v(VOS1)/2'
RSP1 INPS1 INP1 200
RSN1 INNS1 INN1 200
EP2 INPS2 0 vol = 'vcm + v(VOS2)/2'
EN2 INNS2 0 vol = 'vcm - v(VOS2)/2'
RSP2 INPS2 INP2 200
RSN2 INNS2 INN2 200
Xana1 VDD VSS INP1 INN1 IBIAS1 DOUT1 DOUTB1 PD_A CLKL PRESET CAL GEAR papcal_analog
Xana2 VDD VSS INP2 INN2 IBIAS2 DOUT2 DOUTB2 PD_A CLKL PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT1 PD_A CLKL PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CL1 DOUT1 0 10f
CL1B DOUTB1 0 10f
CL2 DOUT2 0 10f
CL2B DOUTB2 0 10f
.save v(VOS1) v(VOS2) v(READY) v(xana1.w1) v(xana1.w2) v(xana1.vlo)
.control
alter @n.xana1.xcore.xpre.xm1.nsg13_lv_nmos[delvto] = 38m
tran 2n 101u 0 50n
meas tran w1a find v(xana1.w1) at=680n
meas tran w2a find v(xana1.w2) at=680n
meas tran vloa find v(xana1.vlo) at=680n
let w_lo_mv = abs(min(w1a, w2a) - vloa)*1e3
echo "w_lo_mv = $&w_lo_mv"
linearize v(VOS1) v(VOS2)
set wr_singlescale
set wr_vecnames
let rail = 0*time + 48m
let wb = (time gt 429n) and (time lt 686n)
let wa = (time gt 100.699u) and (time lt 100.956u)
let vos = v(vos1)
let win = wb
wrdata servo_d1_before.dat vos rail win
let win = wa
wrdata servo_d1_after.dat vos rail win
let vos = v(vos2)
let win = wb
wrdata servo_d0_before.dat vos rail win
let win = wa
wrdata servo_d0_after.dat vos rail win
.endc
.end
