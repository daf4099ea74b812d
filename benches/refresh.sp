* ----------------------------------------------------------------------------------------------
* refresh.sp: wake and six refreshes, wells' common mode
* ----------------------------------------------------------------------------------------------
* Bench offset: +15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl), as the wake bench.
* Refresh requests every 136 ns from 418 ns, each about 5.5 ns after the last READY (a refresh
* takes 134.5 ns from its request to READY). Six, not ten: the ten of the review took 22 minutes
* at tt, over the 20-minute bound (doc/notes/bench-sim-time.md, third round).
.include benches/slicer.inc
.param tclk=2n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 pulse(0 {vdd} 418n 30p 30p 20n 136n 6)
VOS VOS 0 0
VPIN VPIN 0 0
.save v(READY) v(CAL_ERR) v(xana.w1) v(xana.w2) v(xana.vrest) v(VHALF)
.control
alter @pair_m1[delvto] = 15m
tran 2n 1238n 0 20p
let vh = v(VHALF)[0]
let cm = (v(xana.w1) + v(xana.w2))/2 - v(xana.vrest)
let dw = v(xana.w1) - v(xana.w2)
let cm_max_mv = 0
let readies = 0
let tprev = 0
* READY 1: the wake; READY 2-7: the refreshes
foreach k 1 2 3 4 5 6 7
meas tran tr when v(ready)=$&vh rise=$k
let readies = readies + (tr gt tprev)
let tprev = tr
meas tran c find cm at=$&tr
meas tran d find dw at=$&tr
let cmk = c*1e3
let dwk = d*1e3
let a = abs(cmk)
let cm_max_mv = cm_max_mv*(cm_max_mv ge a) + a*(a gt cm_max_mv)
echo "cm_mv_r$k = $&cmk"
echo "dw_mv_r$k = $&dwk"
end
let t_last_ns = tr*1e9
meas tran erv find v(cal_err) at=1236n
let cal_err = erv gt vh
echo "t_last_ns = $&t_last_ns"
echo "cal_err = $&cal_err"
echo "readies = $&readies"
echo "cm_max_mv = $&cm_max_mv"
.endc
.end
