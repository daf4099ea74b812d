* ----------------------------------------------------------------------------------------------
* wake_neg.sp: wake with a -15 mV bench offset
* ----------------------------------------------------------------------------------------------
* Bench offset: -15 mV inside the input short (XM1 delvto, by alter).
* Servo window, 128 cycles: o1 430-686 ns, the offset left after the wake.
.include benches/slicer.inc
.include benches/servo.inc
.param tclk=2n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 0
VPIN VPIN 0 0
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
.save v(VOS) v(READY) v(CAL_ERR) v(VHALF)
.control
alter @n.xana.xcore.xpre.xm1.nsg13_lv_nmos[delvto] = -15m
tran 2n 690n
let vh = v(VHALF)[0]
meas tran tr1 when v(ready)=$&vh rise=1
meas tran erv find v(cal_err) at=688n
let t_ready_ns = (tr1 - 10n)*1e9
let cal_err = erv gt vh
echo "t_ready_ns = $&t_ready_ns"
echo "cal_err = $&cal_err"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 686n)
wrdata servo_o1.dat vos rail win
.endc
.end
