* ----------------------------------------------------------------------------------------------
* cal_tran.sp: wake on the kit's mismatch, no bench offset
* ----------------------------------------------------------------------------------------------
.include benches/wake_servo.inc
.control
* The d_cosim devices would cut trtol to 1 for the whole circuit (doc/notes/bench-sim-time.md).
set xtrtol=7
tran 2n 690n
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 686n)
wrdata servo_o1.dat vos rail win
.endc
.end
