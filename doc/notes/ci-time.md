<!-- ---------------------------------------------------------------------------------------------
ci-time.md: CI over its two hours
---------------------------------------------------------------------------------------------- -->
# CI over its two hours

Seen: the clean-clone CI of 6b22cce took 122 minutes, and that of dda503f was stopped at its
7200 s with the slicer's sign-off still running (make's Error 143). The CI of 2de7243 had taken
105. Of 6b22cce's 851 core-minutes in the slicer's spec, the model bench took 274 (90 runs), the
agreement 247 (18 runs), offset_raw 56 (60 runs), and the whole-circuit and block benches 246.
In the CI of dda503f every bench ran about 25 % slower than in that of 6b22cce, its decks
changed or not: the machine's load moves the total by that much.

Cause: work that the rows do not need.
- Each of the model bench's 90 runs and the agreement's 18 simulated 160 ns of the pump with its
  three clocked comparators on its own seed's mismatch: about 120 s of a run's 190 s. The
  specification asks the pump step from block benches at each corner.
- offset_raw's servo (offset_raw, and the model bench's raw offset at each seed) stepped 4, 1,
  0.3 and 0.1 mV for 12, 8, 8 and 84 cycles, 228 ns at a 10 ps step cap, averaging the last 64.
  Without noise a servo in 0.1 mV steps settles in a two-cycle dither, and 32 cycles average it
  as well as 64.

Fix:
- The pump bench runs once a corner without mismatch, before sign-off (`make pump-params`, the
  bench pump: `scripts/model.tcl pump`), and the model and agree benches read
  build/model/pump_CORNER.txt. The drift row's model run keeps its own pump bench (one run at ff,
  no mismatch). The three files equal model/params/'s pump lines to the last digit.
- offset_raw.sp's servo halves its step each cycle from 24 mV to 0.2 mV (reach 48 mV, the rail),
  then runs 40 cycles at 0.1 mV and averages the last 32: 100 ns. scripts/servo.tcl takes the
  window's counts as -coarse and -navg (24 and 64 by default, the whole-circuit windows').
- make runs the model's bench, the offset record and the pump's corners at once.
- The rows of the longest single runs (refresh, pins, drift_zero, blk_leak, calerr) lead the
  project's rows in signoff/papcal.toml: signoff starts the runs in row order, the locked file's
  first. In the clean-clone CI of 64bf972 refresh started last (16:52), and from then to the
  spec's end (17:13) fewer than eight runs were going.

The table below gives offset_raw's reading, the old servo (clean-clone CI of 6b22cce) against
the halving one (single runs on that CI's netlists, /tmp/sar), seeds 1-8.

| seed | ss old (mV) | ss new (mV) | ff old (mV) | ff new (mV) |
|---|---|---|---|---|
| 1 | -3.5210 | -3.4837 | -6.3287 | -6.2810 |
| 2 | 2.9214 | 2.8837 | 1.4150 | 1.3803 |
| 3 | -9.2448 | -9.2837 | -8.2473 | -8.2837 |
| 4 | 4.7473 | 4.7201 | 2.4175 | 2.3837 |
| 5 | 0.1973 | 0.1837 | 1.1149 | 1.1304 |
| 6 | 2.8897 | 2.8837 | 2.7229 | 2.6837 |
| 7 | -7.0973 | -7.0838 | -6.9473 | -6.9837 |
| 8 | 2.1214 | 2.1337 | 2.7173 | 2.6836 |

Every reading moved 0.048 mV or less, under half the fine step: each servo rests between two
points of its own 0.1 mV grid. A run took 21 s against about 55 s.

Not done: the same servo in benches/model/raw.sp (the agreement's whole analog slicer). There the
slicer powers up from 0 V, and its offset still moves for about 100 ns after: the old servo's
64-cycle average at ff seed 4 read 0.374, 0.287, then 0.224 mV in 32-cycle blocks from 40 ns,
and the halving servo's last 32 cycles read 0.283 mV. That deck keeps the old servo.

The pump's parameters without mismatch move each seed's model run: the model's calibrated
offset lands elsewhere in its dither of about +-0.3 mV. Re-running the model alone on the
clean-clone CI of dda503f's parameters, the pump's lines replaced by the corner's, gave:

| corner | cal_sigma, seed's pump (mV) | cal_sigma, corner's pump (mV) | model_error worst, seed's | corner's |
|---|---|---|---|---|
| tt | 0.202 | 0.221 | 0.379 | 0.414 |
| ss | 0.180 | 0.159 | 0.363 | 0.386 |
| ff | 0.259 | 0.291 | 0.511 | 0.562 |

CAL_ERR stayed 0 in all 108 runs.

The clean-clone CI of 64bf972 (the fix above) took 105 minutes (15:44 to 17:29): the slicer's
spec 86 (5181 s, 589 core-minutes: agreement 242, model 50, offset_raw 25), the faults 15 (880 s,
pump_polarity's errors_tt the longest), the rest 4. Unchanged
decks ran slower than in the CI of 6b22cce (memory 4.1 against 2.8 minutes a corner, completion
7.4 against 5.6), so its time is no reading of the change alone.

The same CI found drift_zero stopped at ff: 'timestep too small' at 54.8 ns, node ibias, with
the deck's breakpoint cap (breakpoints 10 ps apart, the tran line's cap 50 ns, so that the
100 us stop takes few steps) after slicer.inc's power-up from 0 V. The deck to 70 ns with the
tran line's 20 ps cap ran through, as did the deck with VDD on from 0 s, as it was in the CI of
6b22cce, where both drift decks ran. The drift decks start on VDD again (benches/drift.inc sets
slicer.inc's vdd_t0): they run at ff without mismatch, where the operating point converged.

The clean-clone CI of bea9d8e (the drift decks on VDD, the rows reordered) took 119 minutes
(17:34 to 19:33, rc 0, SIGNOFF OPEN): the spec 98 (5890 s), the faults 16 (947 s), the rest 5.
Every figure equals 64bf972's but the drift pair's (drift 0.5345 mV, low well 6.12 mV, drift_zero
0.0378 mV, as in the CI of 2de7243). Its spec took 768 core-minutes against 64bf972's 589 for the
same runs: the machine ran every bench about 30 % slower. All eight cores ran until the spec's
last three minutes, so the time is the work: under 7200 s by a minute on that machine. Left for
the next round: the agreement's 310 core-minutes (its two 228 ns servos on the whole analog
slicer, the offset still moving for 100 ns after the power-up) and the whole-circuit benches.
