<!-- ---------------------------------------------------------------------------------------------
strongarm-second-stage.md: StrongARM as stage 2, not used
---------------------------------------------------------------------------------------------- -->
# Double-tail with a StrongARM second stage: late near balance, memory

Seen (build/h_latch/try.sp, ideal inputs, ss): offset sensitivities 0.06 (NMOS cross pair) and
0.14 (DA/DB input pair), but 20 mV took 290-320 ps from CLKL, 0.1 mV took 570-870 ps and some
variants gave no decision in the 1 ns phase; in blk_latch the threshold moved 0.29 / 0.37 /
0.59 mV at the slicer input between a run of 1s and a run of 0s (tt / ss / ff), against 0.2.

Cause: stage 2 waits until DA/DB pass an NMOS threshold, then both outputs fall to ~0.55 V, where
at 1.08 V, -20 C each cross device carries 1-3 uA (tau ~140 ps). Its inner nodes are reset only
through the cross pair, in weak inversion, and DA/DB through 0.3u: 17 mV between the inner nodes
and 0.6 mV between DA and DB at the next clock, each the sign of the last decision. Reset PMOS on
the inner nodes cured the memory but made the near-balance decision ~800 ps.

Fix: stage 2 as cross-coupled inverters on their own tail, held by MIA/MIB (PMOS on DA/DB): their
current keeps the NMOS pair strong near balance, 645 ps at 0.1 mV (ss), memory below 0.02 mV.
