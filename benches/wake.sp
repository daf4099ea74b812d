* wake: PD low to READY with the offset within 1 mV of its final value (whole slicer).
* papcal's analog blocks (cells/papcal.sp: papcal_analog) with the synthesised sequencer in d_cosim
* (benches/cosim/papcal_seq.inc), wired as papcal. A bench offset of +15 mV is put inside the input
* short (on the preamp's input device XM1, by alter; design review of the plan, second round, case 1),
* so the loop has to move the wells; the wells start from VDD as PD leaves them.
* RST_N (the lane's power-on reset) rises at 5 ns, PD falls at 10 ns. The servo (benches/servo.inc)
* measures the offset after the first READY (o1), after a refresh (o2) and after a second refresh
* (o3, the final value); scripts/wake.tcl gives wake_ns from them.
* Other figures: preset_w1_mv, preset_w2_mv (|W - VREST| at PRESET's fall, R1), dw_pp_mv (W1 - W2
* peak to peak over the 16 fine cycles before READY, R3), cm_mv (|(W1+W2)/2 - VREST| at READY,
* R4), cal_err (0/1 at the end).
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.include benches/servo.inc
.param tclk=2n voff=15m
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
* refresh requests, held until READY has fallen (20 ns)
VREQ CAL_REQ 0 pwl(0 0 690n 0 690.03n {vdd} 710n {vdd} 710.03n 0 1220n 0 1220.03n {vdd} 1240n {vdd} 1240.03n 0)
IB VDD IBIAS 10u
* servo windows of 128 cycles (24 coarse, 104 fine): o1 430-686 ns, o2 960-1216 ns, o3 1490-1746 ns
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0
+ 959.9n 0 960n 1m 1007.9n 1m 1008n 0.1m 1215.9n 0.1m 1216n 0
+ 1489.9n 0 1490n 1m 1537.9n 1m 1538n 0.1m 1745.9n 0.1m 1746n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
EP INPS 0 vol = 'vcm + v(VOS)/2'
EN INNS 0 vol = 'vcm - v(VOS)/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDD VSS INP INN IBIAS DOUT DOUTB PD_A CLKL PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKL PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
* vdd/2 as a node, for the control section's measures
VHALF VHALF 0 {vdd/2}
.save v(VOS) v(READY) v(PRESET) v(CAL_ERR) v(xana.w1) v(xana.w2) v(xana.vrest) v(VHALF)
.control
alter @n.xana.xcore.xpre.xm1.nsg13_lv_nmos[delvto] = 15m
tran 2n 1750n
let vh = v(VHALF)[0]
meas tran tr1 when v(ready)=$&vh rise=1
meas tran tr2 when v(ready)=$&vh rise=2
meas tran tr3 when v(ready)=$&vh rise=3
meas tran tpf when v(preset)=$&vh fall=1
meas tran w1p find v(xana.w1) at=$&tpf
meas tran w2p find v(xana.w2) at=$&tpf
meas tran vrp find v(xana.vrest) at=$&tpf
let t_pd_ns = 10
let t_ready1_ns = tr1*1e9
let t_ready2_ns = tr2*1e9
let t_ready3_ns = tr3*1e9
let preset_w1_mv = abs(w1p - vrp)*1e3
let preset_w2_mv = abs(w2p - vrp)*1e3
let dw = v(xana.w1) - v(xana.w2)
let ta = tr1 - 32n
meas tran dwmax max dw from=$&ta to=$&tr1
meas tran dwmin min dw from=$&ta to=$&tr1
let dw_pp_mv = (dwmax - dwmin)*1e3
let cm = (v(xana.w1) + v(xana.w2))/2 - v(xana.vrest)
meas tran cmr find cm at=$&tr1
let cm_mv = abs(cmr)*1e3
meas tran erv find v(cal_err) at=1749n
let cal_err = erv gt vh
echo "t_pd_ns = $&t_pd_ns"
echo "t_ready1_ns = $&t_ready1_ns"
echo "t_ready2_ns = $&t_ready2_ns"
echo "t_ready3_ns = $&t_ready3_ns"
echo "preset_w1_mv = $&preset_w1_mv"
echo "preset_w2_mv = $&preset_w2_mv"
echo "dw_pp_mv = $&dw_pp_mv"
echo "cm_mv = $&cm_mv"
echo "cal_err = $&cal_err"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 686n)
wrdata servo_o1.dat vos rail win
let win = (time gt 959n) and (time lt 1216n)
wrdata servo_o2.dat vos rail win
let win = (time gt 1489n) and (time lt 1746n)
wrdata servo_o3.dat vos rail win
.endc
.end
