# tests/tcl: tests of the Tcl measurement scripts

`tclsh tests/all.tcl` runs every `tests/tcl/*.test` (tcltest, each file in its own tclsh) and
ends with `N passed, N failed`; it exits 0 only when every test passed. A missing test file, a
Tcl error or a skipped test counts as failed.

- `servo.test`: scripts/servo.tcl, the offset of a bench's servo record (design review R9).
- `wake.test`: scripts/wake.tcl, the wake figure from a run folder of the wake bench.
- `shift.test`: scripts/shift.tcl, the offset's change between two records (drift, R2's refreshes).
- `prbs7.test`: benches/prbs7.tcl, the pin data at 1 Gb/s and the errors bench's expected bits
  (each expected bit the pin level at its edge, edges 0.5 ns from every pin change, one whole
  PRBS7 period; the committed benches/prbs7.inc equal to the script's output).
- `pair.test`: scripts/pair_offset.tcl, the devices of XM1 in a schematic or extracted core, and
  the deck it writes (tests/cases/pair/, hand-written netlists and decks).
- `loop.test`: scripts/loop_gain.tcl, the guards' phase margin: two- and three-pole loops
  against their closed forms, Middlebrook's combination of Tv and Ti, loops with no or more
  than one crossing, bad tables, the netlist rewrite (tests/cases/loop/: hand-written
  netlists; garbled.dat, short.dat, few.dat: a two-pole table with a warning line among the
  rows, cut in the middle of a row, ten rows).
- `rules.test`: layout/rules.py, the project's LU.b and M1.e/M2.e measure, on the drawn cases
  that tests/cases/gen_rules.py writes into build/ (each case's expected verdict is in the test).
- `common.tcl`: helpers the test files share (not a test file).

## Cases (tests/cases/)

`tests/cases/gen_cases.tcl` writes them all; rerun it after changing it (the output is the same
on every run). Each record is a simulated bang-bang servo in wrdata's layout: 4 idle rows, a
window of 24 coarse cycles (1 mV) and 96 fine cycles (0.1 mV), 4 rows after, one row a 2 ns
cycle; the decision sees 0.02 mV rms of fixed-seed Gaussian noise. True offsets sit halfway
between two fine steps, so the average of the last 64 cycles is the true offset within 0.01 mV.

| case | what it is | expected |
|---|---|---|
| run_ok/servo_pos.dat | converges to +7.35 mV | 7.35 mV ± 0.01 |
| run_ok/servo_neg.dat | converges to -12.65 mV | -12.65 mV ± 0.01 |
| run_ok/servo_long.dat | range-bench servo: 60 coarse cycles, +41.35 mV | 41.35 mV ± 0.01 |
| run_mixed/ | one good record (+3.45 mV) and one clipped at +24 mV | good one printed, exit 1 |
| run_none/ | a run folder with a run.log and no servo record | exit 1 |
| bad/servo_clip_pos.dat | R9: offset +30 mV beyond a 24 mV rail; the servo sits at +rail | fails: at the rail |
| bad/servo_clip_neg.dat | R9: offset -55 mV, 60 coarse cycles, rail 48 mV; sits at -rail | fails: at the rail |
| bad/servo_rail_touch.dat | converges to 7.35 mV, but its dither touches a 7.4 mV rail | fails: at the rail |
| bad/servo_slewing.dat | offset 35 mV, inside the rail but beyond 24 + 9.6 mV of reach | fails: 0 reversals |
| bad/servo_truncated.dat | the file stops in the middle of a row | fails: 2 fields |
| bad/servo_short.dat | the file stops at a row's end 80 rows into the window | fails: fewer than 88 rows |
| bad/servo_header.dat | header `time v(vos) rail win` | fails: header |
| bad/servo_garbage.dat | an ngspice warning line among the rows | fails: fields |
| bad/servo_nan.dat | one vos is `nan` | fails: not a number |
| bad/servo_two_windows.dat | win drops to 0 for 3 cycles inside the window | fails: second block |
| bad/servo_win_half.dat | win is 0.5 in one row | fails: not 0 or 1 |
| bad/servo_no_window.dat | win never 1 | fails |
| bad/servo_empty.dat, servo_header_only.dat | no bytes; a header and no rows | fail |
| wake_o1/ | o1, o2 (final) = 0.35, 0.05 mV | wake_ns = 412.5 - 10 = 402.5 |
| wake_o2/ | 1.85, 0.25 mV; log lines padded, text after numbers | wake_ns = 836.4 - 10 = 826.4 |
| wake_edge/ | 1.35, 0.35 mV, no noise: exactly 1 mV | within: wake_ns = 402.5 |
| wake_no_ready2/ | run.log without t_ready2_ns | fails |
| wake_failed_meas/ | ngspice's failed-measure lines for t_ready2, an old value still printed | fails |
| wake_bad_o2/ | servo_o2.dat (final) clipped at +24 mV | fails (R9) |
| wake_no_o2/ | servo_o2.dat (final) missing | fails |
| drift_ok/ | before 0.35 mV, after -0.55 mV | drift_mv 0.90 |
| drift_clip/ | servo_after.dat clipped at -24 mV | fails (R9) |

The tests also check servo.tcl's rules on records built in memory (exactly 88 rows pass, 87
fail; exactly 8 reversals pass, 7 fail; 2 uV inside the rail passes, 0.5 uV fails) and
wake.tcl's reading of run logs (duplicates, order, failed measures).
