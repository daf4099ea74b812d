* ----------------------------------------------------------------------------------------------
* offset_raw: uncalibrated offset, wells at VREST
* ----------------------------------------------------------------------------------------------
* Servo steps: 4, 1, 0.3, 0.1 mV for 12, 8, 8, 84 cycles (reach 48 mV, the rail).
* Figure: scripts/servo.tcl, the last 64 cycles averaged.
* Stop: tend, 228 ns (the tran line's).
* A 1 mV coarse step reached only 24 mV in its 24 cycles: seed 28 at ss then slewed on 0.1 mV.
.include benches/servo.inc
.param tclk=2n n4=12 n1=8 n03=8 nfine=84
.param t1={n4*tclk+0.25n} t03={(n4+n1)*tclk+0.25n} tf={(n4+n1+n03)*tclk+0.25n}
.param tend={(n4+n1+n03+nfine+2)*tclk}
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
VSTEP STEP 0 pwl(0 4m {t1-50p} 4m {t1+50p} 1m {t03-50p} 1m {t03+50p} 0.3m {tf-50p} 0.3m {tf+50p} 0.1m)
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
tran 2n 228n 0 10p
linearize V(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
let win = (time gt 0.1n) and (time lt 228n)
set wr_singlescale
set wr_vecnames
wrdata servo_offset_mv.dat vos rail win
.endc
.end
