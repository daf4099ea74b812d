* blk_leak: hold leakage into each well. papcal_pump (off: CAL low, then PD_A high) and
* papcal_wellhold (holding: PD_A low, PRESET low) each on its own pair of wells, forced
* by voltage sources; the limits are at ff (85 C): pump <= 20 pA, wellhold <= 20 pA a well.
* Windows: A well at VDD-0.425 V, B at VDD, C at VDD-0.2 V (PD_A low); D VDD-0.425 V,
* PD_A high (pump only). CLKL runs at 500 MHz throughout.
.option abstol=1e-15
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.03n 0 1000n 0 1000.03n {vdd})
vz zero 0 0
iib vdd ibias pwl(0 0 10n 0 10.03n 10u 1000n 10u 1000.03n 0)
vck clkl 0 pulse(0 {vdd} 20n 30p 30p 0.97n 2n)
vdo dout 0 {vdd}
vdb doutb 0 0
vwp1 w1p 0 pwl(0 {vdd-0.425} 400n {vdd-0.425} 420n {vdd} 700n {vdd} 720n {vdd-0.2} 1000n {vdd-0.2} 1020n {vdd-0.425})
vwp2 w2p 0 pwl(0 {vdd-0.425} 400n {vdd-0.425} 420n {vdd} 700n {vdd} 720n {vdd-0.2} 1000n {vdd-0.2} 1020n {vdd-0.425})
vwh1 w1h 0 pwl(0 {vdd-0.425} 400n {vdd-0.425} 420n {vdd} 700n {vdd} 720n {vdd-0.2} 1000n {vdd-0.2} 1020n {vdd-0.425})
vwh2 w2h 0 pwl(0 {vdd-0.425} 400n {vdd-0.425} 420n {vdd} 700n {vdd} 720n {vdd-0.2} 1000n {vdd-0.2} 1020n {vdd-0.425})
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xh vdd 0 w1h w2h vlo vrest vlor zero pd papcal_wellhold
xp vdd 0 dout doutb clkl zero zero pd vbn vrest w1p w2p vlo papcal_pump
.tran 0.1n 1300n
.save i(vwp1) i(vwp2) i(vwh1) i(vwh2)
.control
run
meas tran pa1 avg i(vwp1) from=300n to=400n
meas tran pa2 avg i(vwp2) from=300n to=400n
meas tran ha1 avg i(vwh1) from=300n to=400n
meas tran ha2 avg i(vwh2) from=300n to=400n
meas tran pb1 avg i(vwp1) from=600n to=700n
meas tran hb1 avg i(vwh1) from=600n to=700n
meas tran pc1 avg i(vwp1) from=900n to=1000n
meas tran hc1 avg i(vwh1) from=900n to=1000n
meas tran pd1 avg i(vwp1) from=1200n to=1300n
meas tran pd2 avg i(vwp2) from=1200n to=1300n
* current out of the source into the well, in pA (positive: the well is charged)
let pump_leak_w1_low_pa = -pa1*1e12
let pump_leak_w2_low_pa = -pa2*1e12
let pump_leak_w1_top_pa = -pb1*1e12
let pump_leak_w1_mid_pa = -pc1*1e12
let pump_leak_w1_pd_pa = -pd1*1e12
let pump_leak_w2_pd_pa = -pd2*1e12
let hold_leak_w1_low_pa = -ha1*1e12
let hold_leak_w2_low_pa = -ha2*1e12
let hold_leak_w1_top_pa = -hb1*1e12
let hold_leak_w1_mid_pa = -hc1*1e12
echo "pump_leak_w1_low_pa = $&pump_leak_w1_low_pa"
echo "pump_leak_w2_low_pa = $&pump_leak_w2_low_pa"
echo "pump_leak_w1_top_pa = $&pump_leak_w1_top_pa"
echo "pump_leak_w1_mid_pa = $&pump_leak_w1_mid_pa"
echo "pump_leak_w1_pd_pa = $&pump_leak_w1_pd_pa"
echo "pump_leak_w2_pd_pa = $&pump_leak_w2_pd_pa"
echo "hold_leak_w1_low_pa = $&hold_leak_w1_low_pa"
echo "hold_leak_w2_low_pa = $&hold_leak_w2_low_pa"
echo "hold_leak_w1_top_pa = $&hold_leak_w1_top_pa"
echo "hold_leak_w1_mid_pa = $&hold_leak_w1_mid_pa"
.endc
.end
