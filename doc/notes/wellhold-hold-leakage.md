# wellhold: hold leakage

Seen: 122 pA into each well at VDD-0.425 V, ff; 6.5 nA with the well at VDD.

Cause: the PD tie (PMOS w=0.5u l=1u, source and gate at VDD) leaks at Vsg = 0; at a well at
VDD the join switch (w=4u, gate VDD) has its source on the well at Vsg = 0, its other side
WP held at VLO.

Fix, partial: the PD tie is two PMOS in series (w=0.3u l=1u): 65 pA at VDD-0.425 V (limit
20 pA of the 200 pA budget). Open: the rest at VDD-0.425 V is not located yet; the join
switch at a well near VDD needs a longer channel or a stack.

## Corners-and-core issue: the row wired, 5 to 14 times over

blk_leak is now the row hold_leak (at most 200 pA a point, ff). Its first run in this issue
(`signoff sim signoff/papcal.toml blk_leak --corner ff`, schematic blocks, the pump of commit
d3f3956): from each well about 1.0 nA out (W1: 1482 pA at VDD-0.425 V, 977 pA at VDD-0.2 V,
229 pA at VDD-0.05 V) and 2.7 nA in with the well at VDD (W2: 1038 / 977 / 188 pA and 2.2 nA).
In the whole circuit, drift_zero (no bench offset, ff, extracted core) moved 1.7 mV in
100 us (limit 1).

Not located yet: the pump's guards now run in hold on sub-uA currents (the pump of this
issue), which this bench includes and the second round did not. No attempt at a fix in this
issue: rows hold_leak and drift_zero stay in signoff/pending.

## Attempt 1: the guards enabled, resized and compensated
Located: the guards never ran (guard-enable-inverted.md), so the join switches and the pump's up
sources had about 1 V across them in hold. Operating points at ff (bias, wellhold and pump in
hold, no clock; the well forced, current into it; every row with the PD tie as one device, below):
| guard | VDD-0.425 | VDD-0.2 | VDD-0.1 | VDD-0.05 | VDD-0.025 | VDD |
|---|---|---|---|---|---|---|
| XGP on onb (the guards before this round) | 52 pA | 13 pA | -167 pA | -809 pA | -1743 pA | -3746 pA |
| XGP on ON | 51 | 21 | -85 | -647 | -1516 | -3392 |
| and pair w=1u l=8u | 40 | 8 | -38 | -374 | -1100 | -2874 |
| and sink w=0.5u l=10u | 41 | 9 | -5 | -24 | -355 | -1867 |
| and XGO w=32u ng=4, mirror w=8u, pair w=0.5u l=16u | 8 | -31 | -54 | -90 | -215 | -1240 |
| sink w=0.3u l=20u in place of w=0.5u l=10u | 9 | -30 | -47 | -51 | -61 | -732 |

The last row's sink left the guards with 6-10 deg of phase margin (guard-phase-margin.md); the
row above it, with the Miller capacitor at 12u x 12u, is what is drawn. At VDD the output PMOS
runs in triode and the guard falls 12 mV short, so the join switch and the up source leak.

blk_leak measured the guards' settling, not the leakage, once they ran: its points were one
transient with 300 ns a point, and the outputs took microseconds to follow a 50-125 mV step
(20.7 nA at one point). Each point is now its own run from an operating point (benches/blk_leak.sp).
With the clock running (hold with data) and ngspice's gear, each well then seemed to lose
about 1 nA at every point; splitting W1 by 0 V sources put 0.99 nA of it on the floor
comparator's input gate (XLF1), whose current is spikes of +-1.5 uA at the clock edges with
the comparator idle. With method=trap the same point read 0.15 nA: the trapezoid average of
gear's spiky capacitive currents is not the charge that moved, and with trap it is. The bench now
runs trap. blk_leak at ff after the change (`signoff sim signoff/papcal.toml blk_leak --corner ff`,
6.6 minutes): -44 to -211 pA at VDD-0.425 ... VDD-0.05 V, +20 pA at one point, and 1030 / 1089 pA
with the well at VDD (row hold_leak, limit 200): the guard's 12 mV at the top.

drift (ff, 37 mV bench offset: W1 at VDD, W2 near VLO): 4.53 mV before, 2.1 mV after (W1 lost
15.6 mV, W2 gained 6.7 mV in 100 us). W1 sits where the guard is 12 mV short. W2 sits 0.39 V
under VDD, where each load PMOS's source junction to its own well is forward biased by that
much; that current was not measured apart.

PD tie: one device a well (w=0.3u l=8u) in place of two in series. Leaving PD, the channel
charge of the pair lifted their shared node to 1.9 V (0.7 V over VDD) in the whole-circuit run,
and it leaked back into the well for microseconds; one device has no such node. blk_leak at ff
with only this change: 2747 pA against 2737 pA (the guards' part dominated).

## Drift: three attempts in this issue
The drift bench at ff (37 mV bench offset: W1 at VDD, W2 about 2 mV under VLO); drift is the
offset's change over 100 us with the clock stopped (limit 1 mV). Attempts 2 and 3 ran the
drift command by hand on copies of the netlist signoff had handed the first run (the same
scripts and decks):
| attempt | guards | W1 change | W2 change | drift |
|---|---|---|---|---|
| before | XGP on onb: never running | -45 mV | | 4.53 mV |
| 1 | enabled; sink w=0.5u l=10u, Miller 12u | -15.6 mV | +6.7 mV | 2.10 mV |
| 2 | sink w=0.3u l=20u, Miller 22u | -9.2 mV | +4.5 mV | 1.30 mV |
| 3 | sink w=0.15u l=20u, Miller 30u | -7.4 mV | +3.9 mV | 1.09 mV |

Kept: attempt 2. Attempt 3 gains 0.2 mV for a guard half as fast (unity gain 0.15 MHz) with
1 mV of systematic offset. The drift is about a tenth of W1's and W2's changes, apart; W2's
part, most likely the load's source junction forward biased by VDD - W2 = 0.39 V (not
measured apart), moved little with the guards and alone would give about 0.4 mV. Drift stays pending, at 1.09 mV best.
