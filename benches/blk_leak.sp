* ----------------------------------------------------------------------------------------------
* blk_leak: hold leakage into each well, pump and wellhold
* ----------------------------------------------------------------------------------------------
* Bias, wellhold and pump on the same two wells, forced by sources; pump off (CAL low),
* PD_A low after 10 ns, PRESET 10-90 ns. CLKL runs and SP/SN slice (hold with data).
* Seven points, 300 ns each from 100 ns (settle 200 ns, average the last 100 ns, whole
* clock cycles): W1 = VDD - d(k), W2 = VDD - d(6-k), d = 0.425 0.35 0.3 0.2 0.1 0.05 0.
* Figures: current from the source into each well, pA (positive charges the well).
.option abstol=1e-15
.param d0 = 0.425
.param d1 = 0.35
.param d2 = 0.3
.param d3 = 0.2
.param d4 = 0.1
.param d5 = 0.05
.param d6 = 0
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
vpr pr 0 pwl(0 0 10n 0 10.03n {vdd} 90n {vdd} 90.03n 0)
vz zero 0 0
iib vdd ibias pwl(0 0 10n 0 10.03n 10u)
vck clkl 0 pulse(0 {vdd} 20n 30p 30p 0.97n 2n)
vsp sp 0 pulse(0 {vdd} 20.25n 50p 50p 0.7n 4n)
vsn sn 0 pulse(0 {vdd} 22.25n 50p 50p 0.7n 4n)
vw1 w1 0 pwl(0 {vdd-d0} 400n {vdd-d0} 410n {vdd-d1} 700n {vdd-d1} 710n {vdd-d2} 1000n {vdd-d2}
+ 1010n {vdd-d3} 1300n {vdd-d3} 1310n {vdd-d4} 1600n {vdd-d4} 1610n {vdd-d5} 1900n {vdd-d5}
+ 1910n {vdd-d6})
vw2 w2 0 pwl(0 {vdd-d6} 400n {vdd-d6} 410n {vdd-d5} 700n {vdd-d5} 710n {vdd-d4} 1000n {vdd-d4}
+ 1010n {vdd-d3} 1300n {vdd-d3} 1310n {vdd-d2} 1600n {vdd-d2} 1610n {vdd-d1} 1900n {vdd-d1}
+ 1910n {vdd-d0})
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xh vdd 0 w1 w2 vlo vrest vlor pr pd papcal_wellhold
xp vdd 0 sp sn clkl zero zero pd vbn vrest w1 w2 vlo papcal_pump
* VBN load of the preamp tail (15 units)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=15
.tran 50p 2200n
.save i(vw1) i(vw2)
.control
run
meas tran a10 avg i(vw1) from=300n to=400n
meas tran a20 avg i(vw2) from=300n to=400n
meas tran a11 avg i(vw1) from=600n to=700n
meas tran a21 avg i(vw2) from=600n to=700n
meas tran a12 avg i(vw1) from=900n to=1000n
meas tran a22 avg i(vw2) from=900n to=1000n
meas tran a13 avg i(vw1) from=1200n to=1300n
meas tran a23 avg i(vw2) from=1200n to=1300n
meas tran a14 avg i(vw1) from=1500n to=1600n
meas tran a24 avg i(vw2) from=1500n to=1600n
meas tran a15 avg i(vw1) from=1800n to=1900n
meas tran a25 avg i(vw2) from=1800n to=1900n
meas tran a16 avg i(vw1) from=2100n to=2200n
meas tran a26 avg i(vw2) from=2100n to=2200n
* W1 at d(k), W2 at d(6-k)
let w1_425_pa = -a10*1e12
let w1_350_pa = -a11*1e12
let w1_300_pa = -a12*1e12
let w1_200_pa = -a13*1e12
let w1_100_pa = -a14*1e12
let w1_050_pa = -a15*1e12
let w1_000_pa = -a16*1e12
let w2_000_pa = -a20*1e12
let w2_050_pa = -a21*1e12
let w2_100_pa = -a22*1e12
let w2_200_pa = -a23*1e12
let w2_300_pa = -a24*1e12
let w2_350_pa = -a25*1e12
let w2_425_pa = -a26*1e12
let leaks = vector(14)
let leaks[0] = abs(w1_425_pa)
let leaks[1] = abs(w1_350_pa)
let leaks[2] = abs(w1_300_pa)
let leaks[3] = abs(w1_200_pa)
let leaks[4] = abs(w1_100_pa)
let leaks[5] = abs(w1_050_pa)
let leaks[6] = abs(w1_000_pa)
let leaks[7] = abs(w2_000_pa)
let leaks[8] = abs(w2_050_pa)
let leaks[9] = abs(w2_100_pa)
let leaks[10] = abs(w2_200_pa)
let leaks[11] = abs(w2_300_pa)
let leaks[12] = abs(w2_350_pa)
let leaks[13] = abs(w2_425_pa)
let leak_max_pa = vecmax(leaks)
echo "leak_max_pa = $&leak_max_pa"
echo "w1_425_pa = $&w1_425_pa"
echo "w1_350_pa = $&w1_350_pa"
echo "w1_300_pa = $&w1_300_pa"
echo "w1_200_pa = $&w1_200_pa"
echo "w1_100_pa = $&w1_100_pa"
echo "w1_050_pa = $&w1_050_pa"
echo "w1_000_pa = $&w1_000_pa"
echo "w2_425_pa = $&w2_425_pa"
echo "w2_350_pa = $&w2_350_pa"
echo "w2_300_pa = $&w2_300_pa"
echo "w2_200_pa = $&w2_200_pa"
echo "w2_100_pa = $&w2_100_pa"
echo "w2_050_pa = $&w2_050_pa"
echo "w2_000_pa = $&w2_000_pa"
.endc
.end
