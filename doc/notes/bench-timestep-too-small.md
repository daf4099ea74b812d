# benches: whole-circuit runs stopped with 'timestep too small'

Seen (clean-clone CI of d3f3956): cal_tran at tt stopped in 4 of 6 seeds, seed 2 with
'trouble with node "ibias"' at 242 ns, seeds 3, 4 and 5 with 'cause unrecorded' and a
timestep of 2.5e-21 s; refresh10 at tt stopped at 1.846 us. A wake run at tt (a pump variant,
not kept) stopped at 857 ns at node ibias, one at ff at 1.135 us, cause unrecorded.

## 1. The bias pin
The benches fed IBIAS from an ideal current source into the bias block's gate node alone.
The lane's bias line has wire and pad: 100 fF on IBIAS (CIB, in benches/slicer.inc,
benches/errors.sp and benches/pd_circuit.inc). With it seeds 2, 3 and 5 ran through 690 ns;
seed 4 still stopped at 286.08 ns.

## 2. d_cosim's delay
The stops without a node name come at times where no analog source has an edge (seed 4 with
reltol 5e-4: 26.86 ns, CLK high, the latch at rest). A first guess was d_cosim's own step
truncation (it cuts an analog step at its output time plus delay/3), so its delay was tried.
The timestep of 2.5e-21 s equals 1e-11 of the 2 ns maximum step (ngspice's default delmin)
divided by 8, the cut its transient loop makes after a failed Newton iteration (read in its
source): repeated Newton failures rather than a breakpoint. With delmin 1e-24 the stop came
at 1e-21 s, so this reading is not settled; section 3.

Runs of the seed-4 deck (to 300 ns unless said), each one change:
| change | result |
|---|---|
| none | stops at 286.08 ns |
| reltol 5e-4 | stops at 26.86 ns |
| abstol 1e-11 | stops at 278 ns |
| Icarus precision 1 fs (was 1 ps) | stops at 286.08 ns; with reltol 5e-4 at 26.86 ns |
| delmin 1e-24 | with reltol 5e-4: stops at 26.86 ns (timestep 1e-21) |
| rshunt 1e12, or xtrtol 4 | runs through |
| d_cosim delay=10p | runs through 320 ns; with reltol 5e-4 through 40 ns |

The same change on the wake deck that stopped at 857 ns: runs through 900 ns.

Kept: d_cosim delay=10p in benches/cosim/papcal_seq.inc (the bridges keep 1 ps); the
sequencer's outputs come 9 ps later, still while CLK is low where the bench means them to.

## 3. Not fixed: the stops move, they do not go
`signoff run signoff/papcal.toml` in the working tree with both changes (extracted core):
7 of about 26 whole-circuit runs stopped, all 'cause unrecorded' at 2.5e-21 s: wake at tt / ss / ff (1.195 us, 485 ns, 333 ns),
wake_neg ff (439 ns), refresh10 tt (504 ns), cal_pins_dc tt (889 ns), cal_tran tt seed 2
(78.7 ns). Each stop repeats at the same time on a rerun of the same deck. Most fall 0.2 to
0.46 ns after a CLK rise, two just after a fall. At seed 2's stop the latch is idle (CLKEN
low, in PRESET) and tying the sequencer's DEC input to ground leaves the stop where it is,
so the decision path into d_cosim is not the cause.

Reruns of the five stopped decks, one change each (the run passes or the time it stops):
| change | cal_tran s2 | wake ff | wake ss | wake_neg ff | refresh10 tt |
|---|---|---|---|---|---|
| none | 78.7 ns | 333 ns | 485 ns | 439 ns | 504 ns |
| rshunt 1e12 | passes | passes | passes | 180 ns | 496 ns |
| gmin 1e-15 | passes | passes | passes | passes | passes |
| xtrtol 4 (was 7) | passes | passes | passes | passes | passes |
| method trap | passes | passes | passes | passes | 173 ns |
| itl4 100 | 78.7 ns | not run | not run | not run | not run |

gmin 1e-15 on every whole-circuit deck then stopped wake ff at 1.12 us: each change moves the
stops and none removes them. xtrtol 4 costs 10-15 % more time and was not run on every deck.
These changes only moved the stops; sections 4 and 5 have what came after.

## 4. XSPICE's limit on the bridges' inputs: the message, not the cause
ngspice clears its trouble node whenever a device's load counts a non-convergence, and only a
device that records itself gets named; 'cause unrecorded' therefore points at a device that
counts without recording. XSPICE does this (its code-model load, read in ngspice's source):
with convergence limiting on, its default, each analog input of a code model may change by at
most 25 % of its last value, and at least 0.1 V, a Newton iteration; a larger change is clipped
and the iteration counted as not converged, with no node or instance named. The bridges' inputs
here are CLK, PD, RST_N, CAL_REQ and DEC.

`.option convstep=1e3 convabsstep=1e3` (benches/cosim/papcal_seq.inc) sets that limit out of
reach. The five stopped decks of section 3, with it alone, each ran to its end (cal_tran seed 2,
wake ff and ss, wake_neg ff, refresh10 tt). But `signoff run signoff/papcal.toml` in the working
tree with the option (and this issue's guard changes) still stopped 7 runs, now all 'trouble with
node "ibias"' at a step of 2.5e-21 s: wake at tt / ss / ff (595 ns, 577 ns, 1.193 us), wake_neg
tt (196 ns), refresh10 tt (244 ns), cal_pins and cal_pins_dc tt (595 ns). The option stays: the
message now names a node. IBIAS is the first node of the deck that no source fixes, which is the
node ngspice names when every node fails its test at once.

## 5. A badly conditioned matrix at tiny steps (reading, not proven)
Stops save all nodes (seed 2 of cal_tran at 78.7 ns; wake at ff, 883 ns): each fell while the
latch regenerated (its first-stage drains rising at 2.6 V/ns), 0.25-0.45 ns after a CLK rise.
Reading: a Newton failure in regeneration is ordinary; the step is then cut by 8 down to delmin
(2e-20 s), where C/dt of the largest capacitors (about 5e4 S) sits beside nodes held only by
resistors or device conductances, and the solution of that matrix comes out wrong everywhere.
rshunt and gmin (section 3) add conductance to every node, which fits; so does the result below.

Reruns of two stopped decks of that run, one option each:
| option | wake_neg tt (to 690 ns) | refresh10 tt (to 1.87 us) |
|---|---|---|
| none | 196 ns | 244 ns |
| pivrel 0.1 (pivots at a tenth of the column, not a thousandth) | passes, 6.9 min | 1.804 us, 17.5 min |
| klu | 627 ns | 1.502 us |
| cshunt 1e-17 | 256 ns | ended at 12 minutes of run time, unfinished |

`signoff run signoff/papcal.toml` in the working tree with pivrel 0.1 in every whole-circuit deck
(benches/cosim/papcal_seq.inc): the operating point failed at ss in errors, wake and wake_neg
('Transient op failed, timestep too small'), and wake still stopped at tt (525 ns, cause
unrecorded) and ff (455 ns, node ibias). Not kept. The runs that still stop in the README's run
stand in signoff/pending.

## 6. Third round: the step capped under the fastest regeneration (R20)
Cause, as the design review traced it on the wake at ff: the kit's PSP does no Newton limiting;
a 51 ps step through the pump's common-mode comparator, regenerating with a time constant of
about 24 ps, ran Newton to NaN, and every smaller retry started from the NaN iterate. Sections
1-5 moved which step was too long.

Fix: every whole-circuit deck caps its step at 20 ps (`tran 2n STOP 0 20p`; the drift deck by
20 ps breakpoints while its clock runs, since a cap over its 100 us stop would be 5e6 steps),
with reltol 1e-3 as its one loosening and trtol left at XSPICE's 1 (`set xtrtol` removed).

Checks on wake_neg at tt (0.63 us; build/lead/f_wn20, f_wn10, f_wnkit; the same circuit, all
three started together):

| deck | o1, mV | READY, ns | minutes |
|---|---|---|---|
| reltol 1e-3, trtol 1, step 20 ps (as committed) | 0.3376 | 402.54 | 7.0 |
| the same, step 10 ps | 0.3038 | 402.55 | 8.4 |
| reltol 1e-4, trtol 1, step 20 ps (the kit's settings) | 0.3348 | 402.54 | 14.2 |

Halving the step moved the calibrated offset 0.034 mV, the kit's settings 0.003 mV: both under
the loop's fine step of about 0.05 mV. With the 10 ps step the sequencer no longer skips its
calibration: that was the bridges' band (doc/notes/bench-cosim-x-clock.md).

Every whole-circuit deck run in this round ran to its end at the corners it was run at (wake at
tt, ss, ff; errors at tt, ss, ff; pins, refresh at tt; the runs named in README's section 2).

## 7. calerr: NaN at an unused breakpoint with the clock held high
Seen (this round, step capped at 20 ps): calerr stopped at 168.5 ns at tt, ss and ff alike
('node ibias is nan' ten times, then 'trouble with node bclk#branch'), 18 ns into the
clock's high stop. Its clock was a B source that held VDD through the stop and otherwise
followed a pulse source, VCLKR, whose edges (every nanosecond) stayed breakpoints while unused.
Every node was quiet at the last good point (fastest 1.5 mV/ns, the pump's ramp nodes decaying
to tens of uV).

Reruns of the ss deck to 260 ns, one change each (build/lead/g_calerr/spec/calerr/v*):

| change | result |
|---|---|
| reltol 1e-4 (the kit's) | stops at 169.5 ns |
| the stops drawn as a PWL clock, VCLKR kept but unused | stops at 168.5 ns |
| the adc_bridge's old 1 uV band | stops at 168.5 ns |
| the guards of the last commit | stops at 168.5 ns |
| papcal_bias and papcal_wellhold of the last commit | stops at 168.5 ns |
| the pump's ramp resistors as ideal resistors | stops at 168.5 ns |
| xtrtol 7 (the last round's setting) | stops at 128.5 ns |
| step capped at 10 ps | runs through |
| VCLKR removed (PWL clock alone) | runs through |

Not located: which model returned the NaN (this ngspice names only nodes). The stop follows the
breakpoints and the step, not the circuit. Fix: calerr's clock is a breakpoint-free source (a
tanh of a sine, 35 ps edges, as blk_leak's), held at its level through each stop.

## 8. The drift decks' breakpoint ticks did not cap the step
The drift decks cannot cap the step in their tran line (20 ps over the 100 us stop is 5e6 steps),
so pulse sources put breakpoints in while the clock runs. In the clean-clone CI run of 1f13e1a,
with breakpoints every 20 ps, drift_zero at ff stopped at 399.9 ns ('timestep too small', cause
unrecorded) while drift (34 mV) ran through. Reruns of that deck to 450 ns (scratch, /tmp/dz):
with the tran line's cap at 20 ps it ran through, with the ticks and without them; with
breakpoints every 10 ps and the deck's 50 ns cap it ran through. How ngspice treats breakpoints
20 ps apart was not read.

Fix: breakpoints every 10 ps. Both decks at ff ran to their end (build/lead/n_drift,
n_drift_zero; 15.7 minutes each): drift_zero 0.003 mV; drift 0.497 mV, where the CI run with the
20 ps ticks read 0.051 mV. That step change moved the figure by 0.45 mV, far more than the loop's
fine step: the drift figure depends on the step, which R20 asks never to happen. Both are under
the 1 mV limit; the cause is not found in this round.

## 9. The drift figure's step dependence: reltol 1e-3 at ff, not the step
Seen: drift read 0.051 mV in the CI run of 1f13e1a (breakpoints every 20 ps) and 0.497 mV with
breakpoints every 10 ps (section 8). Both runs' wells were the same to 0.02 mV at 680 ns and
their after-windows agreed (0.552 / 0.548 mV); only the before-window differed (0.501 / 0.052).

Runs: the drift deck at ff cut at 700 ns (scratch, build/lead/ds; one thread each), the before
window's offset by scripts/servo.tcl:

| step setting | reltol | offset before, mV | W1 at 420 ns, V |
|---|---|---|---|
| breakpoints every 10 ps (as committed) | 1e-3 | 0.0517 | 1.292884 |
| breakpoints every 20 ps (as in CI) | 1e-3 | 0.5009 | 1.292900 |
| no breakpoints, tran cap 20 ps | 1e-3 | -0.0762 | 1.293740 |
| no breakpoints, tran cap 10 ps | 1e-3 | 0.1909 | 1.292419 |
| breakpoints every 10 ps | 1e-4 (the kit's) | -0.0516 | 1.293826 |
| breakpoints every 20 ps | 1e-4 (the kit's) | -0.0517 | 1.293824 |

Cause: with reltol 1e-3, Newton accepts node errors of about 1 mV on 1 V nodes, and the latch
resolves 0.1 mV steps. In hold at ff the servo then rests anywhere in a band about 0.55 mV wide
(0.4-0.6 mV in one run, 0.005-0.105 mV in another, the wells the same). At the kit's reltol the
two step settings agree to 0.0001 mV. The tt check of section 6 (wake_neg, 0.034 mV) did not
show it; ff does.

Tried: the kit's reltol for the servo windows only (`stop when`, `option reltol=1e-4`, `resume`).
ngspice kept reltol at 1e-3 (its `option` listing) and the resumed run ended with 'Too many
iterations without convergence'. Not usable.

Cost of the kit's reltol: 16 minutes against 11 for the 700 ns deck (five to eight runs on the
eight cores), about 1.45 times; the drift decks would pass the 20-minute bound.

Open: every servo-window figure at ff (residual, residual_neg, drift) carries this band, all
far under their 1 mV limits; pins_static at tt (0.287 mV) may be the same, not tested. Listed in
`signoff/pending` as reltol-band.

## 10. A dithered servo
Seen (section 9): with reltol 1e-3 the servo locked into alternating decisions anywhere in a
band about 0.55 mV wide. A servo stepping 0.1 mV on a latch whose threshold shifts with the
previous decision rests anywhere the alternation sustains itself.

Fix: a dither on the input while the servo is fine (benches/servo.inc, subckt dither): uniform
+-0.6 mV, one value a cycle from a Weyl sequence, set 1.2 ns after each clock edge. Each decision
then follows a decision of no fixed sign, and the servo settles where decisions balance on
average. The same 700 ns drift deck at ff (build/lead/ds), offset before:

| step setting | reltol | no dither, mV | dither, mV |
|---|---|---|---|
| breakpoints every 10 ps | 1e-3 | 0.0517 | 0.3490 |
| breakpoints every 20 ps | 1e-3 | 0.5009 | 0.3491 |
| breakpoints every 10 ps | 1e-4 (the kit's) | -0.0516 | -0.1799 |
| breakpoints every 20 ps | 1e-4 (the kit's) | -0.0517 | -0.1803 |

With the dither the step no longer moves the reading at either reltol. The two reltols still
differ, by 0.53 mV: their wakes ended in different states (W1 0.94 mV and W2 1.72 mV apart at
420 ns), so the calibration's own end at ff depends on reltol as well; that part stays in
`signoff/pending` as reltol-band. At the kit's reltol the dither moved the reading 0.13 mV
from the alternating servo's, on the same wells.

Whole decks with the dither, one `signoff sim` run each (build/lead/q_*): drift at ff 0.525 mV
(before 0.341, after 0.866; with 10 ps breakpoints and no dither 0.497, with 20 ps 0.051);
pins_static at tt 0.092 mV, where both CI runs without it read 0.287 (the band, at tt too);
wake at tt, residual 0.048 mV (0.134 without).
