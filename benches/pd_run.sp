* pd: power-down current of the analog blocks (finding R5 of the design review).
* papcal's analog blocks (papcal_analog) on their own supply VDDA, and the synthesised sequencer
* (d_cosim, benches/cosim/papcal_seq.inc) on VDD (benches/pd_circuit.inc). The slicer wakes from
* 10 ns and is in calibration when PD rises at 300 ns; the lane turns IBIAS off with PD.
* Here CLK keeps running through PD: the latch clock must stop with PD_A.
* Figures: ipd_ua (average VDDA current 400-500 ns), pd_a_v (PD_A at 450 ns, volts).
.param tstop=1
.include benches/pd_circuit.inc
.control
tran 2n 500n
meas tran ia avg i(vdda) from=400n to=500n
meas tran pd_a_v find v(pd_a) at=450n
let ipd_ua = -ia*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
