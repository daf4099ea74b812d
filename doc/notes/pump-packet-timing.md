# pump: packet width and timing over corners

Seen (pump_fast; switch-closing to switch-opening of the well switch, from the CLKL
rise): the packet width and so the coarse step follow the gates' speed; at ss the packet
ends after the CLKL fall (1.0 ns). Figures in the hand-back table.

Cause: the width timer X is discharged by ITM through a series switch; while d1 is low the
node between them sits at VSS, so at d1's rise X first shares its charge with it (~10 fF
against ~15 fF) and the ramp that remains is short: the detector's and the gates' delays,
not C x V / I, set most of the width.

Open: a keeper that parks the timer's current node at VDD between packets (so X ramps from
VDD at ITM / (C_X + C_node)), a larger CT so the ramp dominates, and a start delay cut by
one slow inverter pair so the packet ends by ~0.95 ns at ss. Not done in this round.
