* ----------------------------------------------------------------------------------------------
* range: correction range, smaller direction
* ----------------------------------------------------------------------------------------------
* Windows: wells at rest; W1 = VDD, W2 = VDD - 0.4 V; the reverse.
* Servo: 64 coarse cycles of 1 mV, then 100 of 0.1 mV; the third window has 100 coarse cycles
* because it starts from the second's offset, about -40 mV.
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
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VCLKEN CLKEN 0 {vdd}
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
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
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
