* ----------------------------------------------------------------------------------------------
* power: active power after READY, 500 MHz
* ----------------------------------------------------------------------------------------------
* Analog blocks on VDDA, the sequencer on the kit's transistor cells on VDDL.
* The run starts in READY (R12): flops, SR latch, wells and VLO set by .ic.
* PRBS7 at +-10 mV on the pins from the first edge; figures over cycles 9 to 40.
* IBIAS is drawn from VDDA, so it is counted.
.include cells/papcal.sp
.include benches/prbs7_power.inc
.include benches/seq_ready_ic.inc
.param tclk=2n vin=10m
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 2.5n 30p 30p 0.97n {tclk})
VPD PD 0 0
VRST RST_N 0 {vdd}
VREQ CAL_REQ 0 0
IB VDDA IBIAS 10u
EP INPS 0 vol = 'vcm + v(VDATA)/2'
EN INNS 0 vol = 'vcm - v(VDATA)/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDDA VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKEN PRESET CAL GEAR READY CAL_ERR VDDL VSS papcal_seq
CLP DOUT 0 10f
CLN DOUTB 0 10f
.ic v(xana.w1)={vdd-0.2} v(xana.w2)={vdd-0.2} v(xana.vlo)={vdd-0.4}
.ic v(DOUT)={vdd} v(DOUTB)=0
* wake latches of the pump and wellhold cleared, as in READY
.ic v(xana.xpump.pnd)=0 v(xana.xpump.pndb)={vdd} v(xana.xhold.pnd)=0 v(xana.xhold.pndb)={vdd}
.save v(VDDA) i(VDDA) i(VDDL) v(READY) v(CLKEN) v(CAL) v(PD_A) v(DOUT)
.control
tran 2n 82.5n 0 20p
meas tran ia avg i(vdda) from=18.5n to=82.5n
meas tran il avg i(vddl) from=18.5n to=82.5n
meas tran rdy_min min v(ready) from=2n to=82.5n
meas tran clken_min min v(clken) from=2n to=82.5n
meas tran cal_max max v(cal) from=2n to=82.5n
meas tran pda_max max v(pd_a) from=2n to=82.5n
let vdd_v = v(VDDA)[0]
let analog_uw = -ia*vdd_v*1e6
let logic_uw = -il*vdd_v*1e6
let power_mw = (analog_uw + logic_uw)/1000
let in_ready = (rdy_min gt 0.9*vdd_v) * (clken_min gt 0.9*vdd_v) * (cal_max lt 0.1*vdd_v) * (pda_max lt 0.1*vdd_v)
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "power_mw = $&power_mw"
echo "in_ready = $&in_ready"
.endc
.end
