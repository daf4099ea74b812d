* ----------------------------------------------------------------------------------------------
* wake.sp: PD low to READY, +15 mV bench offset
* ----------------------------------------------------------------------------------------------
* Bench offset: +15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl).
* Servo windows, 128 cycles: o1 430-686 ns, o2 960-1216 ns, o3 1490-1746 ns (final).
.include benches/slicer.inc
.include benches/servo.inc
.param tclk=2n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
* refresh requests, held until READY has fallen; gaps leave room for an extension
VREQ CAL_REQ 0 pwl(0 0 690n 0 690.03n {vdd} 710n {vdd} 710.03n 0 1220n 0 1220.03n {vdd} 1240n {vdd} 1240.03n 0)
VPIN VPIN 0 0
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0
+ 959.9n 0 960n 1m 1007.9n 1m 1008n 0.1m 1215.9n 0.1m 1216n 0
+ 1489.9n 0 1490n 1m 1537.9n 1m 1538n 0.1m 1745.9n 0.1m 1746n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
.save v(VOS) v(READY) v(PRESET) v(CAL_ERR) v(xana.w1) v(xana.w2) v(xana.vrest) v(VHALF)
.control
alter @pair_m1[delvto] = 15m
* The d_cosim devices would cut trtol to 1 for the whole circuit (doc/notes/bench-sim-time.md).
set xtrtol=7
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
* R1: wells at PRESET's fall
let preset_w1_mv = abs(w1p - vrp)*1e3
let preset_w2_mv = abs(w2p - vrp)*1e3
* R3: W1 - W2 over the 16 fine cycles before READY
let dw = v(xana.w1) - v(xana.w2)
let ta = tr1 - 32n
meas tran dwmax max dw from=$&ta to=$&tr1
meas tran dwmin min dw from=$&ta to=$&tr1
let dw_pp_mv = (dwmax - dwmin)*1e3
* R4: wells' common mode at READY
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
