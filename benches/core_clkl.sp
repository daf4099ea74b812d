* ----------------------------------------------------------------------------------------------
* core_clkl: CLKL to SP and SN, core alone
* ----------------------------------------------------------------------------------------------
* +-10 mV at the pins through 200 ohm: about 20 mV at the latch after the preamp's gain.
* Wells at VREST, CAL low, CLKEN high; the tail biased by a bench diode as in papcal_bias.
VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD VBN 10u
XD VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u
VCAL CAL 0 0
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}
VEN CLKEN 0 {vdd}
VCLK CLK 0 pulse(0 {vdd} 1n 30p 30p 0.97n 2n)
* sign flips at each CLK fall: +, -, +, - in cycles 1 to 4
VD VD 0 pulse(10m -10m 2n 30p 30p 1.97n 4n)
EP INPS 0 vol = 'vcm + v(VD)/2'
EN INNS 0 vol = 'vcm - v(VD)/2'
RSP INPS INP 200
RSN INNS INN 200
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
* SR latch gates and pump on SP, SN; the pump on CLKL
CSP SP 0 5f
CSN SN 0 5f
CCK CLKL 0 5f
VHALF VHALF 0 {vdd/2}
.save v(CLKL) v(SP) v(SN) v(VHALF)
.control
tran 5p 8n
let vh = v(VHALF)[0]
* cycle 3 (+): SP; cycle 4 (-): SN
meas tran tl3 when v(clkl)=$&vh rise=3
meas tran tp when v(sp)=$&vh rise=1 td=4.5n
meas tran tl4 when v(clkl)=$&vh rise=4
meas tran tn when v(sn)=$&vh rise=1 td=6.5n
let clkl_sp_ps = 1e12*(tp - tl3)
let clkl_sn_ps = 1e12*(tn - tl4)
let clkl_out_ps = max(clkl_sp_ps, clkl_sn_ps)
echo "clkl_sp_ps = $&clkl_sp_ps"
echo "clkl_sn_ps = $&clkl_sn_ps"
echo "clkl_out_ps = $&clkl_out_ps"
.endc
.end
