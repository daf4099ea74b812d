# guards: phase margin 25-30 deg

Seen: the stability bench (benches/stability.sp through scripts/loop_gain.tcl) on the guards
resized for hold leakage (XGO w=32u l=2u ng=4, sink w=0.5u l=10u, Miller 6u x 6u): 27.4 / 30.0 /
24.5 deg at tt / ss / ff, worst with the wells low (VDD-0.42 V), unity gain near 2-3 MHz. With
the sink at w=0.3u l=20u (1/130 of a unit) it was 6-10 deg, and blk_leak's points never settled:
the outputs rang 75 mV under the well over 200 ns.

Cause: stage 2's pole under the unity-gain frequency. At tt, VDD-0.42 V: gm1 1.34 uS into 54 fF
puts unity gain near 3.9 MHz; gm2 12.4 uS with XGO's 0.2 pF on o1 and about 0.1 pF on OUT puts
stage 2's pole near 3 MHz.

Tried on copies of the ff netlist (the bench's command run by hand on each, pm at the worst point):
| change | pm (deg) | unity gain (MHz) |
|---|---|---|
| none | 24.5 | 2.2 |
| sink w=1.5u l=10u | 38.4 | 2.4 |
| Miller 12u x 12u | 62.2 | 0.81 |
| both | 70.8 | 0.81 |
| sink w=1.5u, tail l=40u | 47.1 | 1.6 |
| XGO back to w=12u ng=2 | 26.3 | 2.6 |

Fix, first: Miller 12u x 12u (about 0.2 pF) with the sink at w=0.5u l=10u: 64.6 / 66.7 / 62.2
deg at tt / ss / ff (`signoff sim signoff/papcal.toml stability`, schematic).

Then, for the well at VDD (wellhold-hold-leakage.md, drift attempts 2 and 3), the sink back to
w=0.3u l=20u with a larger Miller capacitor; ff on copies of the netlist:
| sink | Miller | pm (deg) | unity gain (MHz) |
|---|---|---|---|
| w=0.3u l=20u | 12u x 12u | 40.4 | 0.79 |
| w=0.3u l=20u | 17u x 17u | 54.4 | 0.43 |
| w=0.3u l=20u | 22u x 22u | 61.0 | 0.27 |
| w=0.15u l=20u | 30u x 30u | 54.1 | 0.15 |

Drawn: sink w=0.3u l=20u, Miller 22u x 22u (about 0.7 pF): 62.9 / 64.9 / 61.0 deg at tt / ss /
ff (`signoff sim signoff/papcal.toml stability`, schematic). Stage 1 now slews at about
0.17 V/us (its tail over the Miller capacitor); in hold the wells move by leakage only.
