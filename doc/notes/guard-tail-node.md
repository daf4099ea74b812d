# guards: inner nodes beyond the rails

## 1. The tail node rose to 5 V
Seen: the wake bench's node range at tt (build/lead/wake_tt) read a highest node 2.64 V over
VDD; the design review had seen xpump.xgu2.t at 4.12 V at ff when the guards turned on at READY.
A block deck (bias, wellhold and pump; PD_A falls at 10 ns, PRESET 74-90 ns, CAL 90-200 ns,
then hold; scratch, build/lead/guard_t.sp) at ff:

| guards | pump guard t, highest | wellhold guard t, highest |
|---|---|---|
| as built (tail switched at its source, pump guard on from PD_A's fall) | 2.94 V at 35 ns | 6.64 V |
| the same, reltol 1e-6, abstol 1e-15, vntol 1e-8, chgtol 1e-17 | 2.94 V | 6.64 V |
| pump guard on from the first CAL only | 5.18 V at 200.35 ns (CAL's fall) | 2.31 V |
| tails on with the bias, 54 fF on t | 1.236 V | 1.208 V |

Cause: t, the pair's common source, holds only junctions (about 2 fF). The pair can only pull t
up (a source follower into t); only the tail pulls it down. When the tail's channel forms,
because VB rises after PD_A's fall or because the tail switch closes under a settled VB, the
channel takes part of its charge through its drain: zero-volt probes read 50-100 nA flowing out
of t while VB rose, and t stepped 3.9 V in 0.3 ns when the switch closed. The tighter
tolerances gave the same figure to four digits: the model's charge, not the solver's. (A 20 um
channel fills more slowly in silicon than the quasi-static model has it; the node is mended all
the same, since the decks are what the rows read.)

Fix, both guards alike: the tail and the output sink hang from VSS with no switch (the
wellhold's VB is held low while its guards are off, the pump's VB is on with the bias), and
54 fF of MIM on t, so a whole tail channel's charge moves t by tens of mV. The pump's guards
also wait for the first CAL (a latch set by PD_A, as the wellhold's waits for PRESET), so none
runs while the bias settles.

## 2. The output kicked over VDD at turn-off
Seen: with section 1's fix, the wake at ss (build/lead/f_wake_ss) read the guards' outputs and
the nodes they drive 0.31-0.33 V over VDD (wellhold M1 1.414 V, guard outputs 1.394 V, pump
SU1 1.388 V, VDD 1.08 V); tt 0.25 V, ff 0.14 V over VDD.

Cause: a guard turned off by pulling o1, XGO's gate, to VDD; o1 rose about 0.5 V and XCC
(0.7 pF, the Miller capacitor) carried that onto OUT, which nothing held.

Tried: OUT tied to VSS while off (an NMOS on onb). It removed the kick but left each guard to
slew o1 and OUT a whole volt at turn-on on its 50 nA tail: OUT still under 35 mV 55 ns into
hold at ff (scratch, build/lead/gk_ff/spec/guardk/dbg). Not kept.

Fix: XGO's source is cut instead (XGE, a PMOS on onb), and o1 is left alone, so OUT holds its
last value while the guard is off and nothing steps across XCC. Block deck through a wake, a
hold, a refresh and a hold (build/lead/guard_k.sp): every saved node within VDD + 27 mV at tt
and VDD + 20 mV at ff, none under VSS - 4 mV. Stability afterwards: 62.7 / 64.7 / 60.9 deg at
tt / ss / ff (build/lead/stab2_*).

## 3. The pump guards' sink through CAL moved the wells
Seen: with the tails and sinks unswitched, calerr (clock stopped 100 ns in the coarse phase)
moved a well 1.02 / 1.65 mV at ss (build/lead/i_calerr_ss) and 0.96 / 1.54 mV at ff, high and low
stop, against 0.20 / 0.26 mV in the last round (limit 1).

Cause: the pump's guards take VB from the filtered VBN, on all through CAL. Their sink pulled
OUT, no longer driven, to VSS, and SU1, the up source's node that floats between packets (R17),
followed it through XGS's off leakage, so the up source ran backwards from the well.

Fix: the pump's guards get a gated VB (vbg: the filtered VBN through XGV1 while the guards are
on, VSS through XGV2 while off), as the wellhold's are. calerr at ss: 0.198 / 0.168 mV
(build/lead/j_calerr_ss); stability 64.7 / 60.9 deg at ss / ff; the block deck's nodes within
VDD + 28 mV and VSS - 4 mV at ff.
