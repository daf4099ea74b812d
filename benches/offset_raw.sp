* ----------------------------------------------------------------------------------------------
* offset_raw: uncalibrated offset, wells at VREST
* ----------------------------------------------------------------------------------------------
* Servo steps: halving from 24 mV, one cycle each, to 0.2 mV (reach 48 mV, the rail), then
* 0.1 mV for 40 cycles (8 to settle, 32 averaged).
* Figure: scripts/servo.tcl -coarse 16 -navg 32, the last 32 cycles averaged.
* Stop: 100 ns. STEP changes 1 ns after each strobe (strobes at 1.6 ns + k tclk).
* The halving steps replaced 4, 1, 0.3, 0.1 mV for 12, 8, 8, 84 cycles (228 ns): at ss and ff,
* seeds 1-8, the offsets moved by 0.05 mV at most (doc/notes/ci-time.md).
.include benches/servo.inc
.param tclk=2n
VDD VDD 0 {vdd}
VSS VSS 0 0
* bias: the bench feeds VBN as papcal_bias would (10 uA into a w=2u l=1u diode)
IB VDD VBN 10u
XMB VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u
* wells at rest, VDD - 0.2 V
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}
VCAL CAL 0 0
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VCLKEN CLKEN 0 {vdd}
* servo and the lane's 200 ohm sources
VSTEP STEP 0 pwl(0 24m 2.6n 24m 2.65n 12m 4.6n 12m 4.65n 6m 6.6n 6m 6.65n 3m 8.6n 3m 8.65n 1.5m
+ 10.6n 1.5m 10.65n 0.75m 12.6n 0.75m 12.65n 0.4m 14.6n 0.4m 14.65n 0.2m 16.6n 0.2m 16.65n 0.1m)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
EP INPS 0 vol = 'vcm + v(VOS)/2'
EN INNS 0 vol = 'vcm - v(VOS)/2'
RSP INPS INP 200
RSN INNS INN 200
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
CLP DOUT 0 10f
CLN DOUTB 0 10f
.save v(VOS) v(DOUT)
.control
tran 2n 100n 0 10p
linearize V(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
let win = (time gt 0.1n) and (time lt 100n)
set wr_singlescale
set wr_vecnames
wrdata servo_offset_mv.dat vos rail win
.endc
.end
