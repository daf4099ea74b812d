* pd: power-down current of the analog blocks (finding R5 of the design review).
* Two copies of papcal, each its analog blocks (papcal_analog) on their own supply and the synthesised
* sequencer (d_cosim, benches/cosim/papcal_seq.inc). Both wake from 10 ns and are in calibration
* when PD rises at 300 ns: copy A's CLK stops (low) at 280 ns, before PD rises; copy B's keeps
* running. PD must assert PD_A with no clock, and the latch clock must stop with it.
* Figures: ipd_a_ua, ipd_b_ua (average analog supply current 400-500 ns) and ipd_ua, the larger.
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.param tclk=2n
VDD VDD 0 {vdd}
VSS VSS 0 0
VDDA VDDA 0 {vdd}
VDDB VDDB 0 {vdd}
VCLKB CLKB 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
* copy A's clock: the same edges until 280 ns, then low
BCLKA CLKA 0 V = v(CLKB)*(time < 280.4n ? 1 : 0)
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0 300n 0 300.03n {vdd})
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
VREQ CAL_REQ 0 0
* the lane turns IBIAS off in PD
IBA VDDA IBIASA pwl(0 10u 300n 10u 300.1n 0)
IBB VDDB IBIASB pwl(0 10u 300n 10u 300.1n 0)
RSPA VCMX INPA 200
RSNA VCMX INNA 200
RSPB VCMX INPB 200
RSNB VCMX INNB 200
VCM VCMX 0 {vcm}
XanaA VDDA VSS INPA INNA IBIASA DOUTA DOUTBA PD_AA CLKLA PRESETA CALA GEARA papcal_analog
XseqA CLKA PD RST_N CAL_REQ DOUTA PD_AA CLKLA PRESETA CALA GEARA READYA CAL_ERRA VDD VSS papcal_seq_dig
XanaB VDDB VSS INPB INNB IBIASB DOUTB DOUTBB PD_AB CLKLB PRESETB CALB GEARB papcal_analog
XseqB CLKB PD RST_N CAL_REQ DOUTB PD_AB CLKLB PRESETB CALB GEARB READYB CAL_ERRB VDD VSS papcal_seq_dig
CLA DOUTA 0 10f
CLB DOUTB 0 10f
.save i(VDDA) i(VDDB) v(PD_AA) v(PD_AB)
.control
tran 2n 500n
meas tran ia avg i(vdda) from=400n to=500n
meas tran ib avg i(vddb) from=400n to=500n
meas tran pda find v(pd_aa) at=450n
let ipd_a_ua = -ia*1e6
let ipd_b_ua = -ib*1e6
let ipd_ua = max(ipd_a_ua, ipd_b_ua)
echo "pd_a_high = $&pda"
echo "ipd_a_ua = $&ipd_a_ua"
echo "ipd_b_ua = $&ipd_b_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
