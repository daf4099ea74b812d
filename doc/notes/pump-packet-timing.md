# pump: packet width and timing over corners

Seen (pump_fast): the packet width, and so the coarse step, followed the gates' speed:
coarse 1.8 / 2.2 / 1.2 mV at tt / ss / ff; at ss the well switch opened 1.31 ns after the
CLKL rise, after the CLKL fall.

Cause: the width timer X is discharged by ITM through a series switch; while d1 was low
the node between them sat at VSS, so at d1's rise X first shared its charge with it and
the ramp that remained was short: the gates' delays, not C x V / I, set the width.

Fix: a keeper parks that node at VDD while d1 is low, so X ramps from VDD at ITM / C; ITM
8 units. Coarse step now 3.08 / 2.99 / 3.02 mV (tt / ss / ff), flat within 3 %. The start
delay lost one slow inverter pair (well switch closes 0.49 / 0.71 / 0.39 ns after CLKL).

Open: at ss the switch still opens at 1.27 ns, after the CLKL fall; the width (~0.56 ns
at ss, 0.46 tt) is C x V / I and needs a smaller CT with more ITM to end by 1.0 ns, and the
step sits at the top of 2.5-3 mV (ITM 9 units would centre it).
