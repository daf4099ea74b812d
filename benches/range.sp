* range: correction range of the wells, the smaller of the two directions.
* Core + SR latch with the wells forced: at rest (both VDD - 0.2 V), then W1 = VDD and W2 = VDD - 0.4 V
* (the loop's limits: VDD and the VLO clamp's nominal), then the reverse. The servo measures the
* offset in each state (64 coarse cycles of 1 mV, then 100 of 0.1 mV; the third window starts from
* the second's offset, -40 mV or so, so it has 100 coarse cycles); range = min(|o_up - o_rest|,
* |o_rest - o_dn|), printed by scripts/range.tcl.
.include benches/servo.inc
.param tclk=2n nc=64 nf=100
.param tw={(nc+nf)*tclk}
VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
VPDA PD_A 0 0
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
* wells: window 1 rest, window 2 W1 high / W2 low, window 3 the reverse (10 ns edges between)
VW1 W1 0 pwl(0 {vdd-0.2} {tw} {vdd-0.2} {tw+10n} {vdd} {2*tw} {vdd} {2*tw+10n} {vdd-0.4})
VW2 W2 0 pwl(0 {vdd-0.2} {tw} {vdd-0.2} {tw+10n} {vdd-0.4} {2*tw} {vdd-0.4} {2*tw+10n} {vdd})
VCAL CAL 0 0
VCLK CLKL 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
* the servo: coarse at the start of each window, fine after it
VSTEP STEP 0 pwl(0 1m {nc*tclk} 1m {nc*tclk+0.1n} 0.1m
+ {tw} 0.1m {tw+0.1n} 1m {tw+nc*tclk} 1m {tw+nc*tclk+0.1n} 0.1m
+ {2*tw} 0.1m {2*tw+0.1n} 1m {2*tw+100*tclk} 1m {2*tw+100*tclk+0.1n} 0.1m)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo rail=80m
EP INPS 0 vol = 'vcm + v(VOS)/2'
EN INNS 0 vol = 'vcm - v(VOS)/2'
RSP INPS INP 200
RSN INNS INN 200
Xcore VDD VSS INP INN CAL CLKL VBN W1 W2 SP SN papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
CLP DOUT 0 10f
CLN DOUTB 0 10f
.save v(VOS)
.control
* windows of 164, 164 and 200 cycles: 0-328 ns, 328-656 ns, 656-1056 ns
tran 2n 1056n 0 10p
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 80m
set wr_singlescale
set wr_vecnames
let win = (time gt 0.1n) and (time lt 327n)
wrdata servo_o_rest.dat vos rail win
let win = (time gt 339n) and (time lt 655n)
wrdata servo_o_up.dat vos rail win
let win = (time gt 667n) and (time lt 1055n)
wrdata servo_o_dn.dat vos rail win
.endc
.end
