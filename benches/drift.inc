* ----------------------------------------------------------------------------------------------
* drift.inc: offset before and after 100 us, clock stopped
* ----------------------------------------------------------------------------------------------
* Parameter voff: bench offset inside the input short (XM1 delvto, set by scripts/pair_offset.tcl).
* Servo windows, 128 cycles: before 430-686 ns, after 100.70-100.956 us.
* Clock stops low from 690 ns for 100 us (benches/drift_clk.inc, no breakpoints in the stop).
.include benches/slicer.inc
.include benches/servo.inc
.include benches/drift_clk.inc
* Starts on VDD (an operating point at ff, no mismatch): from slicer.inc's 0 V ramp, drift_zero
* stopped at 54.8 ns under this deck's breakpoint cap, 'timestep too small' at ibias; the 20 ps
* tran cap of the other decks ran through, but would hold over the stop (doc/notes/ci-time.md).
.param vdd_t0={vdd}
.csparam voff={voff}
VREQ CAL_REQ 0 0
VPIN VPIN 0 0
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 685.9n 0.1m 686n 0
+ 100.6999u 0 100.7u 1m 100.7479u 1m 100.748u 0.1m 100.9559u 0.1m 100.956u 0)
Xservo DOUT STEP G VOS servo
Xdith STEP DITH dither
* Step cap while the clock runs (R20): breakpoints every 10 ps, 0-692 ns and 100.688-101 us.
* The tran line's cap would hold over the 100 us stop too: 5e6 steps. Breakpoints 20 ps apart
* did not hold the step: drift_zero stopped at 399.9 ns (doc/notes/bench-timestep-too-small.md).
VTK1 TK1 0 pulse(0 1 0 10p 10p 0 20p 34600)
VTK2 TK2 0 pulse(0 1 100.688u 10p 10p 0 20p 15600)
RTK1 TK1 0 1meg
RTK2 TK2 0 1meg
.save v(VOS) v(READY) v(xana.w1) v(xana.w2) v(xana.vlo)
.control
alter @pair_m1[delvto] = $&voff
tran 2n 101u 0 50n
* wells and VLO at the stop, and each well's change over it
meas tran w1a find v(xana.w1) at=680n
meas tran w2a find v(xana.w2) at=680n
meas tran vloa find v(xana.vlo) at=680n
meas tran w1b find v(xana.w1) at=100.69u
meas tran w2b find v(xana.w2) at=100.69u
let w_lo_mv = abs(min(w1a, w2a) - vloa)*1e3
let dw1_mv = (w1b - w1a)*1e3
let dw2_mv = (w2b - w2a)*1e3
echo "w_lo_mv = $&w_lo_mv"
echo "dw1_mv = $&dw1_mv"
echo "dw2_mv = $&dw2_mv"
linearize v(VOS)
set wr_singlescale
set wr_vecnames
let rail = 0*time + 48m
let vos = v(vos)
let win = (time gt 429n) and (time lt 686n)
wrdata servo_before.dat vos rail win
let win = (time gt 100.699u) and (time lt 100.956u)
wrdata servo_after.dat vos rail win
.endc
