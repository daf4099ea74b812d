* ----------------------------------------------------------------------------------------------
* pd_run: power-down current, CLK running
* ----------------------------------------------------------------------------------------------
* CLK runs through PD: the latch clock must stop with PD_A.
* ipd_ua: VDDA current, 400-500 ns.
.param tstop=1
.include benches/pd_circuit.inc
.control
tran 2n 500n 0 20p
meas tran ia avg i(vdda) from=400n to=500n
meas tran pd_a_v find v(pd_a) at=450n
let ipd_ua = -ia*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
