* noise: input-referred noise of the preamp from .noise, and the input capacitance Cin (R8).
* The preamp with its StrongARM as load (papcal_core, clock held low: reset, the pair's gates at the
* preamp outputs), wells at VREST, the lane's 200 ohm sources. vn_mv = the output noise integrated
* from 1 kHz to 20 GHz (onoise_total, V rms) over the low-frequency gain (the latch samples the preamp's output).
* cin_ff: INP driven by an AC source with no source resistance, INN at vcm; Cin = Im(I)/(2 pi f) at
* 250 MHz, with the Miller term of the pair.
VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
VPDA PD_A 0 0
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}
VCAL CAL 0 0
VCLK CLKL 0 0
VD VD 0 dc 0 ac 1
EP INPS 0 vol = 'vcm + v(VD)/2'
EN INNS 0 vol = 'vcm - v(VD)/2'
RSP INPS INP 200
RSN INNS INN 200
Xcore VDD VSS INP INN CAL CLKL VBN W1 W2 SP SN papcal_core
* Cin copy: a second core, INP2 driven directly
VIN2 INP2 0 dc {vcm} ac 1
VIN2N INN2 0 {vcm}
Xcore2 VDD VSS INP2 INN2 CAL CLKL VBN W1 W2 SP2 SN2 papcal_core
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
