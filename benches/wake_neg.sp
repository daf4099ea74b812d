* ----------------------------------------------------------------------------------------------
* wake_neg.sp: wake with a -15 mV bench offset
* ----------------------------------------------------------------------------------------------
* Bench offset: -15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl).
.include benches/wake_servo.inc
.control
alter @pair_m1[delvto] = -15m
tran 2n 626n 0 20p
let vh = v(VHALF)[0]
meas tran tr1 when v(ready)=$&vh rise=1
meas tran erv find v(cal_err) at=624n
let t_ready_ns = (tr1 - 10n)*1e9
let cal_err = erv gt vh
echo "t_ready_ns = $&t_ready_ns"
echo "cal_err = $&cal_err"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 622n)
wrdata servo_o1.dat vos rail win
.endc
.end
