* pd: power-down current of the analog blocks (finding R5 of the design review).
* papcal's analog blocks (papcal_analog) on their own supply VDDA, and the synthesised sequencer
* (d_cosim, benches/cosim/papcal_seq.inc) on VDD. The slicer wakes from 10 ns and is in calibration
* when PD rises at 300 ns. Run A: CLK stops (low) at 280 ns, before PD rises, so PD must assert
* PD_A with no clock. Run B: CLK keeps running, so the latch clock must stop with PD_A.
* The lane turns IBIAS off in PD. Figures: ipd_a_ua, ipd_b_ua (average VDDA current 400-500 ns),
* ipd_ua (the larger), pd_a_a, pd_a_b (PD_A at 450 ns, volts).
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.param tclk=2n tstop=280.4n
VDD VDD 0 {vdd}
VSS VSS 0 0
VDDA VDDA 0 {vdd}
VCLKR CLKR 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
BCLK CLK 0 V = v(CLKR)*(time < tstop ? 1 : 0)
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0 300n 0 300.03n {vdd})
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
VREQ CAL_REQ 0 0
IB VDDA IBIAS pwl(0 10u 300n 10u 300.1n 0)
VCM VCMX 0 {vcm}
RSP VCMX INP 200
RSN VCMX INN 200
Xana VDDA VSS INP INN IBIAS DOUT DOUTB PD_A CLKL PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKL PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
.save i(VDDA) v(PD_A)
.control
tran 2n 500n
meas tran ia avg i(vdda) from=400n to=500n
meas tran pd_a_a find v(pd_a) at=450n
let ipd_a_ua = -ia*1e6
echo "ipd_a_ua = $&ipd_a_ua"
setplot const
let keep_a = tran1.ipd_a_ua
alterparam tstop=1
reset
tran 2n 500n
meas tran ib avg i(vdda) from=400n to=500n
meas tran pd_a_b find v(pd_a) at=450n
let ipd_b_ua = -ib*1e6
let ipd_ua = max(const.keep_a, ipd_b_ua)
echo "ipd_b_ua = $&ipd_b_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
