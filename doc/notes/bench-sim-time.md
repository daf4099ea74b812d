# Benches: whole-circuit simulation time

**Seen.** The wake bench (1.75 us) took 1345 s at tt on one core (`signoff sim signoff/papcal.toml
wake --corner tt`, 2026-12-24, options `method=gear reltol=1e-4`): 12.8 minutes a simulated
microsecond, over the 20-minute bench limit; ten refreshes after a wake are 1.86 us.

**Where the time goes.** `perf record` on 130 ns of the errors bench: 80 % in the kit's PSP model
(psp103.osdi eval, and libm's pow, log and exp under it), 1.4 % in the rppd model, the rest in the
solver. ngspice's `rusage all` over 150 ns: 18331 accepted and 6399 rejected time points, 81668
Newton iterations; about 244 accepted points a 2 ns cycle, 2-8 ps apart through the whole
evaluation phase and the first 300 ps after CLKL falls (the latch; the preamp's outputs, kicked
by 250 mV and recovering; the pump's timer). A clock source with no breakpoints (a tanh of time
in place of VCLK's pulse) removed only 9 % of the points: the circuit's activity sets the step,
not the bench's own sources.

**Options tried.** Wake at tt (decks of build/dbg/wopt_*) and the drift bench with one slicer at
ff (build/dbg/drift_*), the same deck each time:

| options | wake s | wake o1 / final mV | cm_mv | drift s | before mV | drift_mv | w_lo_mv |
|---|---|---|---|---|---|---|---|
| gear, reltol=1e-4 | 1345 | 0.040 / 0.039 | 61.9 | 695 | -0.734 | 1.888 | 54.3 |
| gear, reltol=1e-4, chgtol=1e-15 | | | | 1347 | -0.743 | 1.897 | 55.3 |
| gear, reltol=1e-4, chgtol=1e-13 | 783 | 0.034 / -0.031 | 65.8 | 523 | -1.944 | 3.895 | 60.7 |
| gear, reltol=1e-3 | 711 | 0.035 / -0.029 | 65.7 | 391 | -0.739 | 1.898 | 58.1 |
| trap, reltol=1e-4 | | | | 581 | -0.641 | 1.995 | 50.4 |

(drift s for chgtol=1e-13 is one of two runs at once; the others ran three or four at once.)

**Fix.** reltol=1e-3 (ngspice's default, gear kept) in the two longest decks only, wake and
refresh10, by their own `.option` line: 1.8 times faster. On the drift deck it kept the calibrated
offset within 0.005 mV and the drift within 0.01 mV of the reltol=1e-4 run, as the tighter
chgtol=1e-15 run did. On the wake the final offset changes sign inside the loop's +-0.05 mV limit
cycle and the wells' common mode at READY moves by 4 mV. The project's [spice] options keep 1e-4:
with 1e-3 everywhere the errors deck at ss stopped with 'timestep too small' at 87.2 ns (the
pump's timer and the latch deciding, DOUT about to cross the d_cosim bridge's threshold), twice,
and itl4=40 did not help (build/signoff/r3_ssff, build/signoff/itl4_ss). chgtol=1e-13 was as fast
on the wake but moved the drift deck's calibrated offset by 1.2 mV and its drift from 1.9 to
3.9 mV (the low well at the pump's soft floor, where the last packets' charge decides how far
below VLO it ends): not used.

**Open.** About 7 minutes a microsecond in those two decks, 12.8 elsewhere, against the 5 asked
for by the corners-and-core issue; the cause of the stop at 87.2 ns is not found.

## Second round (corners-and-core issue)

**Seen.** wake_neg at tt on the new latch and pump (cells of 08:01, `signoff sim
signoff/papcal.toml wake_neg --corner tt`): 0.69 us in 15.5 minutes, 22 minutes a microsecond.
`rusage all` over its first 200 ns: 28588 accepted and 9584 rejected points (286 a cycle),
128392 Newton iterations, 218 of 253 s in the devices' load.

**Cause found.** The log says `Reducing trtol to 1 for xspice 'A' devices`: with any XSPICE
device in the circuit (the d_cosim sequencer and its bridges) ngspice cuts the truncation
tolerance of the whole circuit from 7 to 1, unless the control variable `xtrtol` is set. Every
whole-circuit bench ran with a truncation error 7 times tighter than the block benches.

**Runs** (same deck and cells, build/dbg/sp1 and sp2, one thread each):

| options | 200 ns, s | accepted / rejected | 690 ns, s | o1, mV |
|---|---|---|---|---|
| reltol 1e-4, trtol cut to 1 | 253 | 28588 / 9584 | 930 | 0.240 |
| reltol 1e-3, trtol cut to 1 | 136 | 13530 / 4062 | | |
| reltol 1e-4, xtrtol=7 | 133 | 14939 / 4532 | 561 | 0.134 |
| reltol 1e-3, xtrtol=7 | 68 | 7466 / 1018 | 235 | -0.052 |

**Fix.** `set xtrtol=7` before `tran` in every deck with d_cosim, and `.option reltol=1e-3` in
the whole-circuit circuits (slicer.inc, pd_circuit.inc, errors.sp): 5.7 minutes a simulated
microsecond, 3.7 times faster. READY came at the same time (402.53-402.54 ns).

**Open.** The calibrated offset moved by 0.11 mV (xtrtol alone) and 0.29 mV (both) against
the 0.05 mV asked: the figure sits inside the loop's limit cycle, and any change of the time
steps moves where the last packets leave it. Not met; listed in signoff/pending (sim-speed).

## Third round: a capped step, one loosening, shorter decks (R20)

**Settings.** Every whole-circuit deck keeps reltol 1e-3 (benches/slicer.inc and
pd_circuit.inc), drops `set xtrtol=7` (so XSPICE's trtol of 1 stands), and caps its step at
20 ps (`tran 2n STOP 0 20p`; the drift deck by breakpoints while its clock runs). The power
bench (no XSPICE device) keeps the project's reltol 1e-4 and gets the cap too.

**What the cap costs.** The errors deck at tt, first 150 ns, one run each
(build/lead/sp_cap, sp_nocap): 82.3 s with the cap, 73.3 s without; 10326 against 7274
accepted points, 1950 against 2621 rejected. About 12 %.

**Decks shortened.**
- wake: one servo window after READY, one refresh, the final window; 96-cycle windows (24
  coarse, 8 to settle, 64 averaged): 0.97 us, 10.5 minutes at tt (build/lead/wake_tt).
- pins: the two pin decks in one (wake, quiet window, refresh with PRBS7, window, refresh with
  the static level, window): 1.32 us, 14.6 minutes at tt (build/lead/pins_tt), against 2.2 us
  in two decks.
- refresh: the wake and ten refreshes (1.78 us) ran to the end at tt, 11 READYs, common mode
  within 0.80 mV of VREST at every READY, but took 22.0 minutes (build/lead/refresh10_tt), over
  the 20-minute bound and near signoff's 30 minutes under CI's load. Six refreshes now, 1.24 us.
- wake_neg and cal_tran: one 96-cycle window, 0.63 us.

## Fourth round: offset_raw's servo in steps

**Seen.** The clean-clone CI of 908c2d4 took 79 minutes (after the drift decks' 10 ps
breakpoints), over the 75 asked; offset_raw's 60 runs were 113 of the spec's 400 core-minutes
in the CI run of 1f13e1a: 524 ns each, 24 cycles of 1 mV then 236 of 0.1 mV, because a seed
past the 24 mV that the coarse cycles reach slewed at 0.1 mV a cycle.

**Change.** Steps of 4, 1, 0.3 and 0.1 mV for 12, 8, 8 and 84 cycles (reach 48 mV, the rail):
228 ns, the last 64 cycles averaged as before.

**Check.** Both corners, 30 seeds each (build/lead/o_raw_ss, o_raw_ff): sigma 5.2529 / 5.1944 mV
against 5.2549 / 5.1918 in the CI run of 1f13e1a; seed by seed within 0.047 mV at ss and
0.081 mV at ff (seed 18), under the servo's 0.1 mV step. About 0.75 minutes a seed with eight
runs on the eight cores, against 1.6-2.3 in that CI run.

**CI.** The clean-clone CI of 343d198: 58 minutes, offset_raw 49 core-minutes of the spec's 350
(README section 2).
The clean-clone CI of c7f6789 (the servo's dither added): 56 minutes, 324 core-minutes of benches.
