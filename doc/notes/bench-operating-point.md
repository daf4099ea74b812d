<!-- ---------------------------------------------------------------------------------------------
bench-operating-point.md: no operating point at ss
---------------------------------------------------------------------------------------------- -->
# Whole analog slicer: no operating point at ss

Seen (clean-clone CI of 6b22cce, 2026-12-26, bench agree at ss): seeds 3 and 5 gave no value.
The servo on the wake's wells (benches/model/raw.sp) stopped before its first step: 'Transient
op failed, timestep too small', node ibias. In the CI of 2de7243 seeds 5 and 6 had stopped the
same way, seed 6 in the agreement's wake (benches/model/wake.sp).

Cause: Newton finds no operating point of the whole analog slicer with the bias on. The kit's
PSP does no Newton limiting, and a step of the iteration reaches voltages where the model gives
NaN (`set ngdebug`: every node NaN at once). Gmin and source stepping fail in every seed tried
(ss seeds 1, 3, 5), stopped seeds or not. Each seed's operating point then came from ngspice's
transient fallback, which converged in some seeds and not in others. The two wake latches
(papcal_wellhold, papcal_pump) hold either state at that point: seed 1's fallback left the
wellhold's set, where a wake clears it with PRESET.
- Block decks of bias, pump and wellhold alone at ss, with no mismatch, show the same failure:
  the whole slicer is not needed.
- Tried and not kept (single runs on the CI's netlists, /tmp/stop): a .nodeset on the bias and
  latch nodes (the fallback does not use it); PRESET and CAL high at the operating point (seeds
  1, 3 and 5 stopped); the fallback with a supply ramp (`optran`; it ended with VBN 0.1 V low, not a
  settled point); the lane's source as a PMOS mirror (seed 3 ran, seed 5 did not).

Fix: power-up from 0 V, as on the die.
- benches/model/raw.sp has no operating point (`uic`). Every node starts at 0 V, VDD rises in
  1 ns with PD_A high, IBIAS steps on at 2 ns, and PRESET and CAL clear both latches at 2.2 ns,
  as a wake does. The servo's coarse steps cover the bias settling.
- In benches/slicer.inc VDD rises from 0 V in 1 ns, so every whole-circuit deck's operating
  point is at 0 V. benches/model/wake.sp no longer needs rshunt: ss seed 6 ran without it, its
  W1 - W2 at READY 0.84 mV from the rshunt run's. benches/wake.sp reads its node range and
  peak current from 2 ns, after the power-up.

The table below gives the servo's reading on the wake's wells, ss, in single runs on the CI's
netlists (/tmp/stop); the raw reading of seeds 1 and 3 moved 0.045 and 0.005 mV.

| seed | the CI's deck (mV) | no operating point (mV) |
|---|---|---|
| 1 | 0.0271 | 0.0189 |
| 3 | stopped | 0.1734 |
| 5 | stopped | 0.2190 |

Then `signoff sim` of the agree bench at tt, ss and ff (build/lead/agree_*): 18 of 18 seeds
gave a value; the model against the circuit at most 0.379 / 0.363 / 0.511 mV.
