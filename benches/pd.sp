* ----------------------------------------------------------------------------------------------
* pd: power-down current, CLK stopped first
* ----------------------------------------------------------------------------------------------
* CLK stops low at 280 ns, before PD rises at 300 ns: PD must assert PD_A with no clock.
* ipd_ua: VDDA current, 400-500 ns.
.param tstop=280.4n
.include benches/pd_circuit.inc
.control
tran 2n 500n 0 20p
meas tran ia avg i(vdda) from=400n to=500n
meas tran pd_a_v find v(pd_a) at=450n
let ipd_ua = -ia*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
