* ----------------------------------------------------------------------------------------------
* cal_pins.sp: refresh with +-50 mV PRBS7 on the pins
* ----------------------------------------------------------------------------------------------
* The 72 bits hold 29 ones and 43 zeros: a mean of -9.7 mV with the swing.
.param vpin=50m
.include benches/prbs7_pins.inc
.include benches/cal_pins.inc
.end
