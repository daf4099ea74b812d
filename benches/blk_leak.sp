* ----------------------------------------------------------------------------------------------
* blk_leak: hold leakage into each well, every block on it
* ----------------------------------------------------------------------------------------------
* Core, bias, wellhold and pump on the same two wells, forced by sources; pump off (CAL low),
* PD_A and PRESET low. CLK runs at 500 MHz with CLKEN high; the core's SP/SN and CLKL drive the
* pump (hold with the latch deciding). Inputs at vcm through 200 ohm each; no SR latch.
* Seven points, each its own run from an operating point, so the guards start settled (their
* unity gain is under 1 MHz: a stepped well took microseconds to settle): 200 ns, the last 100 ns
* averaged, whole clock cycles. W1 = VDD - d(k), W2 = VDD - d(6-k),
* d = 0.425 0.35 0.3 0.2 0.1 0.05 0.
* Figures: current from the source into each well, pA (positive charges the well), and its
* shares through each block's well terminal (core, pump, hold).
.option abstol=1e-15
* Trapezoidal: with gear, the trapezoid average of the wells' spiky clocked currents read about
* 1 nA that no charge carried (0.15 nA with trap, where that average is the charge moved).
.option method=trap
vdd vdd 0 {vdd}
vpd pd 0 0
vpr pr 0 0
vz zero 0 0
vhi hi 0 {vdd}
iib vdd ibias dc 10u
* Clock with no breakpoints (edges about 35 ps, rising at 0.25 + 2k ns): after each breakpoint
* ngspice takes a first-order step, and a pulse clock's edges then read about 100 pA into each
* well near balance that no charge carried (-129 pA at VDD - 0.1 V against +0.6 pA by .op).
bck ck 0 v = {vdd}/2*(1 + tanh(20*sin(2*pi*500e6*(time - 0.25n))))
vcm cm 0 {vcm}
rsp cm inp 200
rsn cm inn 200
* wells from VDD, set below by point; 0 V sources split them by block
vw1 w1 vdd dc -0.425
vw2 w2 vdd dc 0
vc1 w1 w1c 0
vc2 w2 w2c 0
vp1 w1 w1p 0
vp2 w2 w2p 0
vh1 w1 w1h 0
vh2 w2 w2h 0
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xc vdd 0 inp inn zero ck hi vbn w1c w2c sp sn clkl papcal_core
xh vdd 0 w1h w2h vlo vrest vlor pr pd zero papcal_wellhold
xp vdd 0 sp sn clkl zero zero pd vbn vrest w1p w2p vlo papcal_pump
* wake latches as a wake leaves them (pnd cleared by PRESET in wellhold, by CAL in the pump)
.ic v(xp.pnd)=0 v(xp.pndb)={vdd} v(xh.pnd)=0 v(xh.pndb)={vdd}
.save i(vw1) i(vw2) i(vc1) i(vc2) i(vp1) i(vp2) i(vh1) i(vh2)
.control
set da = ( 0.425 0.35 0.3 0.2 0.1 0.05 0 )
set db = ( 0 0.05 0.1 0.2 0.3 0.35 0.425 )
set na = ( 425 350 300 200 100 50 0 )
set nb = ( 0 50 100 200 300 350 425 )
set mx = 0
foreach k 1 2 3 4 5 6 7
  alter vw1 dc = -$da[$k]
  alter vw2 dc = -$db[$k]
  tran 50p 200n 0 20p
  meas tran a1 avg i(vw1) from=100n to=200n
  meas tran a2 avg i(vw2) from=100n to=200n
  meas tran c1 avg i(vc1) from=100n to=200n
  meas tran c2 avg i(vc2) from=100n to=200n
  meas tran q1 avg i(vp1) from=100n to=200n
  meas tran q2 avg i(vp2) from=100n to=200n
  meas tran h1 avg i(vh1) from=100n to=200n
  meas tran h2 avg i(vh2) from=100n to=200n
  let p1 = -a1*1e12
  let p2 = -a2*1e12
  let pc1 = c1*1e12
  let pc2 = c2*1e12
  let pq1 = q1*1e12
  let pq2 = q2*1e12
  let ph1 = h1*1e12
  let ph2 = h2*1e12
  echo "w1_$na[$k]_pa = $&p1"
  echo "w2_$nb[$k]_pa = $&p2"
  echo "w1_$na[$k]_core_pa = $&pc1"
  echo "w2_$nb[$k]_core_pa = $&pc2"
  echo "w1_$na[$k]_pump_pa = $&pq1"
  echo "w2_$nb[$k]_pump_pa = $&pq2"
  echo "w1_$na[$k]_hold_pa = $&ph1"
  echo "w2_$nb[$k]_hold_pa = $&ph2"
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
