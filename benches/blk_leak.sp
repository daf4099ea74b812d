* ----------------------------------------------------------------------------------------------
* blk_leak: hold leakage into each well, pump and wellhold
* ----------------------------------------------------------------------------------------------
* Bias, wellhold and pump on the same two wells, forced by sources; pump off (CAL low), PD_A
* and PRESET low. CLKL runs and SP/SN slice (hold with data).
* Seven points, each its own run from an operating point, so the guards start settled (their
* unity gain is under 1 MHz: a stepped well took microseconds to settle): 200 ns, the last 100 ns
* averaged, whole clock cycles. W1 = VDD - d(k), W2 = VDD - d(6-k),
* d = 0.425 0.35 0.3 0.2 0.1 0.05 0.
* Figures: current from the source into each well, pA (positive charges the well).
.option abstol=1e-15
* Trapezoidal: with gear, the trapezoid average of the wells' spiky clocked currents read about
* 1 nA that no charge carried (0.15 nA with trap, where that average is the charge moved).
.option method=trap
vdd vdd 0 {vdd}
vpd pd 0 0
vpr pr 0 0
vz zero 0 0
iib vdd ibias dc 10u
vck clkl 0 pulse(0 {vdd} 2n 30p 30p 0.97n 2n)
vsp sp 0 pulse(0 {vdd} 2.25n 50p 50p 0.7n 4n)
vsn sn 0 pulse(0 {vdd} 4.25n 50p 50p 0.7n 4n)
* wells from VDD, set below by point
vw1 w1 vdd dc -0.425
vw2 w2 vdd dc 0
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xh vdd 0 w1 w2 vlo vrest vlor pr pd zero papcal_wellhold
xp vdd 0 sp sn clkl zero zero pd vbn vrest w1 w2 vlo papcal_pump
* VBN load of the preamp tail (15 units)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=15
.save i(vw1) i(vw2)
.control
set da = ( 0.425 0.35 0.3 0.2 0.1 0.05 0 )
set db = ( 0 0.05 0.1 0.2 0.3 0.35 0.425 )
set na = ( 425 350 300 200 100 50 0 )
set nb = ( 0 50 100 200 300 350 425 )
set mx = 0
foreach k 1 2 3 4 5 6 7
  alter vw1 dc = -$da[$k]
  alter vw2 dc = -$db[$k]
  tran 50p 200n
  meas tran a1 avg i(vw1) from=100n to=200n
  meas tran a2 avg i(vw2) from=100n to=200n
  let p1 = -a1*1e12
  let p2 = -a2*1e12
  echo "w1_$na[$k]_pa = $&p1"
  echo "w2_$nb[$k]_pa = $&p2"
  let m = vector(3)
  let m[0] = $mx
  let m[1] = abs(p1)
  let m[2] = abs(p2)
  let mm = vecmax(m)
  set mx = "$&mm"
  destroy all
end
echo "leak_max_pa = $mx"
.endc
.end
