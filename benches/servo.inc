* ----------------------------------------------------------------------------------------------
* servo.inc: offset servo, bench equipment
* ----------------------------------------------------------------------------------------------
* At each strobe G it moves VOS by STEP against DOUT, and stops at +-rail.
.subckt servo DOUT STEP G VOS rail=48m
Cint VOS 0 1
Rint VOS 0 1e15
Bint 0 VOS I = v(G)*v(STEP)/190p*(v(DOUT) > vdd/2 ? (v(VOS) > -rail ? -1 : 0) : (v(VOS) < rail ? 1 : 0))
.ends servo

* The strobe for a free-running 500 MHz clock rising at t0 + k*tclk: tdel after each edge.
.subckt servo_strobe G tclk=2n tdel=1.1n t0=0.5n
Vg G 0 pulse(0 1 {t0+tdel} 10p 10p 180p {tclk})
.ends servo_strobe
