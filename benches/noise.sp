* ----------------------------------------------------------------------------------------------
* noise: preamp input noise and Cin
* ----------------------------------------------------------------------------------------------
* Latch held in reset (CLK and CLKEN low), wells at VREST, 200 ohm sources.
* vn_mv: output noise, 1 kHz to 20 GHz, over the low-frequency gain.
* cin_ff: INP of a second core driven with no source resistance, 250 MHz, Miller term included.
VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
VPDA PD_A 0 0
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}
VCAL CAL 0 0
VCLK CLK 0 0
VCLKEN CLKEN 0 0
VD VD 0 dc 0 ac 1
EP INPS 0 vol = 'vcm + v(VD)/2'
EN INNS 0 vol = 'vcm - v(VD)/2'
RSP INPS INP 200
RSN INNS INN 200
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
* Cin copy: a second core, INP2 driven directly
VIN2 INP2 0 dc {vcm} ac 1
VIN2N INN2 0 {vcm}
Xcore2 VDD VSS INP2 INN2 CAL CLK CLKEN VBN W1 W2 SP2 SN2 CLKL2 papcal_core
.control
ac lin 1 250meg 250meg
let cin_ff = -imag(i(vin2))/(2*3.14159265*250e6)*1e15
echo "cin_ff = $&cin_ff"
ac dec 20 1k 1meg
let a0 = abs(v(xcore.outp) - v(xcore.outn))
meas ac gain find a0 at=1k
let g0 = gain
setplot const
let a_lf = ac2.g0
noise v(xcore.outp, xcore.outn) VD dec 20 1k 20g
setplot noise3
let vn_mv = onoise_total/const.a_lf*1e3
let gain = const.a_lf
echo "gain = $&gain"
echo "vn_mv = $&vn_mv"
.endc
.end
