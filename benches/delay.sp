* ----------------------------------------------------------------------------------------------
* delay: CLK pin to DOUT, 10 mV, 10 fF
* ----------------------------------------------------------------------------------------------
* Wells held at VREST, CAL low, CLKEN high. Input +-10 mV, changing 1 ns before each edge.
* Edges measured from 100 ns on (bias settled); the largest of rise and fall is the figure.
.param tclk=2n vin=10m
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VPDA PD_A 0 0
IB VDD IBIAS 10u
VCAL CAL 0 0
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}
VD VD 0 pulse({vin} {-vin} 1.5n 50p 50p 1.95n {2*tclk})
EP INPS 0 vol = 'vcm + v(VD)/2'
EN INNS 0 vol = 'vcm - v(VD)/2'
RSP INPS INP 200
RSN INNS INN 200
VCLKEN CLKEN 0 {vdd}
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
* the pump's loads on CLKL, SP and SN
CPK CLKL 0 5f
CPS SP 0 2f
CPN SN 0 2f
CLP DOUT 0 10f
CLN DOUTB 0 10f
* vdd/2 as a node, for the control section's measures
VHALF VHALF 0 {vdd/2}
.save v(DOUT) v(VHALF)
.control
* no tmax: the clock's breakpoints and the truncation error set the steps
tran 20p 109n
let vh = v(VHALF)[0]
* the CLK pin crosses vdd/2 15 ps after each pulse start
meas tran tr1 when v(dout)=$&vh rise=1 td=100.5n
meas tran tf1 when v(dout)=$&vh fall=1 td=102.5n
meas tran tr2 when v(dout)=$&vh rise=1 td=104.5n
meas tran tf2 when v(dout)=$&vh fall=1 td=106.5n
let d_rise = 1e12*max(tr1-100.515n, tr2-104.515n)
let d_fall = 1e12*max(tf1-102.515n, tf2-106.515n)
let d = max(d_rise, d_fall)
echo "d_rise_ps = $&d_rise"
echo "d_fall_ps = $&d_fall"
echo "delay_ps = $&d"
.endc
.end
