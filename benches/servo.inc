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

* Dither for the whole-circuit windows: uniform +-0.6 mV, one value a cycle (a Weyl sequence),
* changed 1.2 ns after each clock edge at t0 + k*tclk, on only while STEP is fine (0.1 mV).
* Without it a servo in alternating decisions rested anywhere in a band about 0.55 mV wide at
* ff, which moved with the step (doc/notes/bench-timestep-too-small.md section 10).
.subckt dither STEP DITH tclk=2n t0=0.5n a=1.2m
BD DITH 0 V = (v(STEP) > 10u && v(STEP) < 0.5m) ? {a}*(0.5 - (0.7548776662*floor((time - {t0} - 1.2n)/{tclk}) - floor(0.7548776662*floor((time - {t0} - 1.2n)/{tclk})))) : 0
.ends dither
