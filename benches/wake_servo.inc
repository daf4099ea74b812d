* ----------------------------------------------------------------------------------------------
* wake_servo.inc: wake, then one servo window
* ----------------------------------------------------------------------------------------------
* Servo window, 96 cycles: o1 430-622 ns (24 coarse, 8 to settle, 64 averaged).
.include benches/slicer.inc
.include benches/servo.inc
.param tclk=2n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 0
VPIN VPIN 0 0
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 621.9n 0.1m 622n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
Xdith STEP DITH dither
.save v(VOS) v(READY) v(CAL_ERR) v(VHALF)
