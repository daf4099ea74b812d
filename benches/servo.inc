* Offset servo: bench equipment, not product (plan, "How offsets are measured").
* An ideal sampled integrator: at each strobe G (a 190 ps-area pulse once a clock cycle, after DOUT
* has settled and before the next edge) it moves VOS by STEP volts against the decision DOUT
* (DOUT = 1 -> down), and stops at +-rail. STEP is a bench waveform: 1 mV a cycle (coarse), then
* 0.1 mV (fine), 0 to hold. The slicer sees VOS as its differential input, so VOS settles where DOUT
* is 1 half the time.
.subckt servo DOUT STEP G VOS rail=48m
Cint VOS 0 1
Rint VOS 0 1e15
Bint 0 VOS I = v(G)*v(STEP)/190p*(v(DOUT) > vdd/2 ? (v(VOS) > -rail ? -1 : 0) : (v(VOS) < rail ? 1 : 0))
.ends servo

* The strobe for a free-running 500 MHz clock rising at t0 + k*tclk: tdel after each edge.
.subckt servo_strobe G tclk=2n tdel=1.1n t0=0.5n
Vg G 0 pulse(0 1 {t0+tdel} 10p 10p 180p {tclk})
.ends servo_strobe
