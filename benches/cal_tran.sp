* ----------------------------------------------------------------------------------------------
* cal_tran.sp: wake on the kit's mismatch, no bench offset
* ----------------------------------------------------------------------------------------------
.include benches/wake_servo.inc
.control
tran 2n 626n 0 20p
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 622n)
wrdata servo_o1.dat vos rail win
.endc
.end
