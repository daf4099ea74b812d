* ----------------------------------------------------------------------------------------------
* pins.sp: refreshes with signal on the pins (R2)
* ----------------------------------------------------------------------------------------------
* Bench offset: +15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl), as the wake bench.
* Refresh 1: CAL_REQ at 626 ns, +-50 mV PRBS7 on the pins 625.5-769.5 ns.
* Refresh 2: CAL_REQ at 972 ns, a static 10 mV on the pins 971.5-1115.5 ns.
* Servo windows, 96 cycles: quiet 430-622 ns, prbs 776-968 ns, dc 1122-1314 ns.
* The 72 PRBS bits hold 29 ones and 43 zeros: a mean of -9.7 mV with the swing.
.param vpin=50m vstat=10m
.include benches/slicer.inc
.include benches/servo.inc
.include benches/prbs7_pins.inc
.param tclk=2n
.csparam pin1_on=625.5n pin1_off=769.5n pin2_on=971.5n pin2_off=1115.5n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 pwl(0 0 626n 0 626.03n {vdd} 646n {vdd} 646.03n 0 972n 0 972.03n {vdd} 992n {vdd} 992.03n 0)
VPIND VPIND 0 pwl(0 0 971.45n 0 971.5n {vstat} 1115.45n {vstat} 1115.5n 0)
EPIN VPIN 0 vol = 'v(VPINP) + v(VPIND)'
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 621.9n 0.1m 622n 0
+ 775.9n 0 776n 1m 823.9n 1m 824n 0.1m 967.9n 0.1m 968n 0
+ 1121.9n 0 1122n 1m 1169.9n 1m 1170n 0.1m 1313.9n 0.1m 1314n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
Xdith STEP DITH dither
.save v(VOS) v(READY) v(CAL) v(CAL_ERR) v(VHALF)
.control
alter @pair_m1[delvto] = 15m
tran 2n 1316n 0 20p
let vh = v(VHALF)[0]
* each refresh's CAL inside its pin signal
meas tran cr1 when v(cal)=$&vh rise=2
meas tran cf1 when v(cal)=$&vh fall=2
meas tran cr2 when v(cal)=$&vh rise=3
meas tran cf2 when v(cal)=$&vh fall=3
let cal_inside_prbs = (cr1 gt pin1_on) and (cf1 lt pin1_off)
let cal_inside_dc = (cr2 gt pin2_on) and (cf2 lt pin2_off)
meas tran erv find v(cal_err) at=1315n
let cal_err = erv gt vh
echo "cal_inside_prbs = $&cal_inside_prbs"
echo "cal_inside_dc = $&cal_inside_dc"
echo "cal_err = $&cal_err"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 622n)
wrdata servo_quiet.dat vos rail win
let win = (time gt 775n) and (time lt 968n)
wrdata servo_prbs.dat vos rail win
let win = (time gt 1121n) and (time lt 1314n)
wrdata servo_dc.dat vos rail win
.endc
.end
