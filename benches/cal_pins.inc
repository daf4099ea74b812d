* ----------------------------------------------------------------------------------------------
* cal_pins.inc: refresh with signal on the pins
* ----------------------------------------------------------------------------------------------
* Bench offset: +15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl), as the wake bench.
* Refresh: CAL_REQ at 690 ns, CAL about 696-826 ns; VPIN from the including deck, 689.5-833.5 ns.
* Servo windows, 128 cycles: before 430-686 ns (after the wake, quiet pins), after 840-1096 ns.
.include benches/slicer.inc
.include benches/servo.inc
.param tclk=2n
.csparam pin_on=689.5n pin_off=833.5n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 pwl(0 0 690n 0 690.03n {vdd} 710n {vdd} 710.03n 0)
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0
+ 839.9n 0 840n 1m 887.9n 1m 888n 0.1m 1095.9n 0.1m 1096n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
.save v(VOS) v(READY) v(CAL) v(CAL_ERR) v(VHALF)
.control
alter @pair_m1[delvto] = 15m
* The d_cosim devices would cut trtol to 1 for the whole circuit (doc/notes/bench-sim-time.md).
set xtrtol=7
tran 2n 1100n
let vh = v(VHALF)[0]
* the refresh's CAL inside the pin signal
meas tran cr when v(cal)=$&vh rise=2
meas tran cf when v(cal)=$&vh fall=2
let cal_inside_pins = (cr gt pin_on) and (cf lt pin_off)
meas tran erv find v(cal_err) at=1098n
let cal_err = erv gt vh
echo "cal_inside_pins = $&cal_inside_pins"
echo "cal_err = $&cal_err"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 686n)
wrdata servo_before.dat vos rail win
let win = (time gt 839n) and (time lt 1096n)
wrdata servo_after.dat vos rail win
.endc
