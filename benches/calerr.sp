* ----------------------------------------------------------------------------------------------
* calerr.sp: offset beyond the range, clock stopped mid-CAL
* ----------------------------------------------------------------------------------------------
* Bench offset: +100 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl), about 2.3 x the range at ss and ff.
* Clock stops in the coarse phase: high 150.6-251.4 ns, low 300-400 ns.
* Wells read 2.5 ns after the last rising edge before each stop and at its end: leakage only.
.include benches/slicer.inc
.param tclk=2n
* Clock with no breakpoints (edges about 35 ps, rising at 0.515 + 2k ns), held at the level it
* already has through each stop. With a pulse source under it, ss stopped at one of its unused
* breakpoints 18 ns into the high stop, the solution NaN (doc/notes/bench-timestep-too-small.md).
BCLK CLK 0 V = (time > 150.6n && time < 251.4n) ? {vdd} : ((time > 300n && time < 400n) ? 0 :
+ {vdd}/2*(1 + tanh(20*sin(2*pi*500e6*(time - 0.515n)))))
VREQ CAL_REQ 0 0
VOS VOS 0 0
VPIN VPIN 0 0
.save v(READY) v(CAL_ERR) v(GEAR) v(xana.w1) v(xana.w2) v(VHALF)
.control
alter @pair_m1[delvto] = 100m
tran 2n 770n 0 20p
let vh = v(VHALF)[0]
meas tran tr when v(ready)=$&vh rise=1
meas tran erv find v(cal_err) at=768n
* stop high: last edge 150.5 ns
meas tran w1a find v(xana.w1) at=153n
meas tran w2a find v(xana.w2) at=153n
meas tran w1b find v(xana.w1) at=251n
meas tran w2b find v(xana.w2) at=251n
* stop low: last edge 298.5 ns
meas tran w1c find v(xana.w1) at=301n
meas tran w2c find v(xana.w2) at=301n
meas tran w1d find v(xana.w1) at=399.9n
meas tran w2d find v(xana.w2) at=399.9n
* coarse phase still running at both stops
meas tran g1 find v(gear) at=200n
meas tran g2 find v(gear) at=350n
let gear_at_stops = (g1 gt vh) and (g2 gt vh)
let a1 = abs(w1b - w1a)*1e3
let a2 = abs(w2b - w2a)*1e3
let stop_hi_mv = a1*(a1 ge a2) + a2*(a2 gt a1)
let a1 = abs(w1d - w1c)*1e3
let a2 = abs(w2d - w2c)*1e3
let stop_lo_mv = a1*(a1 ge a2) + a2*(a2 gt a1)
let dw_hi_mv = (w1a - w2a)*1e3
let dw_lo_mv = (w1c - w2c)*1e3
let t_ready_ns = (tr - 10n)*1e9
let cal_err = erv gt vh
echo "t_ready_ns = $&t_ready_ns"
echo "cal_err = $&cal_err"
echo "gear_at_stops = $&gear_at_stops"
echo "dw_hi_mv = $&dw_hi_mv"
echo "dw_lo_mv = $&dw_lo_mv"
echo "stop_hi_mv = $&stop_hi_mv"
echo "stop_lo_mv = $&stop_lo_mv"
.endc
.end
