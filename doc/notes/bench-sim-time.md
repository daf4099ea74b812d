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
