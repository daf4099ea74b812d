* Offset servo: bench equipment, not product (plan, "How offsets are measured").
* An ideal sampled integrator: once a clock cycle, tdel after the clock's rising edge (phase t0), it
* moves VOS by STEP volts against the decision DOUT (DOUT = 1 -> down), and stops at +-rail.
* STEP is a bench waveform: 1 mV a cycle (coarse), then 0.1 mV (fine), 0 to hold.
* The slicer sees VOS as its differential input, so VOS settles where DOUT is 1 half the time.
.subckt servo DOUT STEP VOS rail=48m tclk=2n tdel=1.1n t0=0.5n
* the update window: a 190 ps area pulse each cycle, after DOUT has settled, before the next edge
Vg G 0 pulse(0 1 {t0+tdel} 10p 10p 180p {tclk})
Cint VOS 0 1
Rint VOS 0 1e15
Bint 0 VOS I = v(G)*v(STEP)/190p*(v(DOUT) > vdd/2 ? (v(VOS) > -rail ? -1 : 0) : (v(VOS) < rail ? 1 : 0))
.ends servo
