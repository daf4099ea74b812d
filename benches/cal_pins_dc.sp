* ----------------------------------------------------------------------------------------------
* cal_pins_dc.sp: refresh with a static 10 mV on the pins
* ----------------------------------------------------------------------------------------------
.param vstat=10m
VPIN VPIN 0 pwl(0 0 689.45n 0 689.5n {vstat} 833.45n {vstat} 833.5n 0)
.include benches/cal_pins.inc
.end
