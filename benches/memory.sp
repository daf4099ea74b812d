* ----------------------------------------------------------------------------------------------
* memory: threshold after a 1 against after a 0
* ----------------------------------------------------------------------------------------------
* Core and SR latch, wells held at VREST, CAL low, CLKEN high, 200 ohm sources at vcm.
* Four-cycle pattern: VA + 1 mV, VA, VB - 1 mV, VB. Servo A moves VA on the second cycle's
* decision, servo B moves VB on the fourth's: VA settles at the threshold after a decision of 1,
* VB after a decision of 0. memory_mv = mean(VA - VB) over the last 32 updates.
* The preceding cycle sits 1 mV from the threshold, so a memory over 1 mV would flip its
* decision: pre_ok counts those decisions and must be 64.
.include benches/servo.inc
.param tcy=2n tst=2.5n ncoarse=16 nfine=64
VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
VPDA PD_A 0 0
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}
VCAL CAL 0 0
VCLKEN CLKEN 0 {vdd}
VCLK CLK 0 pulse(0 {vdd} {tst} 30p 30p 0.97n {tcy})
* pattern selectors: inputs change 1.2 ns before each edge, 0.8 ns after the last
VSA SA 0 pulse(0 1 {tst-1.2n} 10p 10p {2*tcy-20p} {4*tcy})
VP1 P1 0 pulse(0 1m {tst-1.2n} 10p 10p {tcy-20p} {4*tcy})
VP0 P0 0 pulse(0 1m {tst+2*tcy-1.2n} 10p 10p {tcy-20p} {4*tcy})
* two servos, each strobed after its own measuring cycle
VSTEP STEP 0 pwl(0 0.5m {tst+ncoarse*4*tcy} 0.5m {tst+ncoarse*4*tcy+0.1n} 0.05m)
Xga GA servo_strobe tclk={4*tcy} t0={tst+tcy}
Xgb GB servo_strobe tclk={4*tcy} t0={tst+3*tcy}
Xsa DOUT STEP GA VA servo rail=30m
Xsb DOUT STEP GB VB servo rail=30m
BIN VIN 0 V = v(SA)*(v(VA)+v(P1)) + (1-v(SA))*(v(VB)-v(P0))
EP INPS 0 vol = 'vcm + v(VIN)/2'
EN INNS 0 vol = 'vcm - v(VIN)/2'
RSP INPS INP 200
RSN INNS INN 200
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
* the pump's loads on CLKL, SP and SN
CPK CLKL 0 5f
CPS SP 0 2f
CPN SN 0 2f
CLP DOUT 0 10f
CLN DOUTB 0 10f
VHALF VHALF 0 {vdd/2}
.save v(VA) v(VB) v(DOUT) v(VHALF)
.control
tran 2n 642.5n 0 10p
let tend = 642.5n
let vh = v(VHALF)[0]
let tavg = 2.5n + 48*8n
meas tran va_avg avg v(VA) from=$&tavg to=$&tend
meas tran vb_avg avg v(VB) from=$&tavg to=$&tend
meas tran va_max max v(VA) from=$&tavg to=$&tend
meas tran vb_max max v(VB) from=$&tavg to=$&tend
meas tran va_min min v(VA) from=$&tavg to=$&tend
meas tran vb_min min v(VB) from=$&tavg to=$&tend
* decisions of the preceding cycles over the averaged updates
let pre_ok = 0
let m = 48
while m < 80
  let ta = 2.5n + m*8n + 1.15n
  let tb = ta + 4n
  meas tran da find v(DOUT) at=$&ta
  meas tran db find v(DOUT) at=$&tb
  if da gt vh
    let pre_ok = pre_ok + 1
  end
  if db lt vh
    let pre_ok = pre_ok + 1
  end
  let m = m + 1
end
let memory_mv = (va_avg - vb_avg)*1000
let threshold_mv = (va_avg + vb_avg)*500
let spread_a = va_max - va_min
let spread_b = vb_max - vb_min
let spread_mv = 1000*spread_a
if spread_b gt spread_a
  let spread_mv = 1000*spread_b
end
let at_rail = (abs(va_avg) gt 29m) + (abs(vb_avg) gt 29m)
echo "memory_mv = $&memory_mv"
echo "threshold_mv = $&threshold_mv"
echo "spread_mv = $&spread_mv"
echo "pre_ok = $&pre_ok"
echo "at_rail = $&at_rail"
.endc
.end
