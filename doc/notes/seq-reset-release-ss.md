# papcal_seq: at ss the wake started one cycle late

**Seen.** benches/seq_gates.sp at ss (1.08 V, -20 C): ierr = 1. PD_A fell 5.3 ns after PD
(on the 3rd CLK edge; 3.2 ns, the 2nd edge, at tt), and CLKL and READY came one cycle later
with it. PD fell 1 ns before the 1st edge in that bench. PD_A to READY was 400.6 ns, as at tt.

**Cause.** arst_n = RST_N & ~PD is one sg13g2 two-input cell driving the reset pins of 21
flops, with no buffering (Yosys builds no reset tree). At ss its rising edge is slow enough
that the first synchroniser flop was still in reset recovery at the 1st edge. Nothing is
wrong with that: a synchronised release lands on the 2nd or 3rd edge, depending on where
PD falls; the bench had assumed the 2nd. The same net sets how fast PD raises PD_A:
0.6 ns at tt, 1.0 ns at ss.

**Fix.** The bench now takes PD_A's fall on the 2nd or 3rd edge (2.5-6 ns) and counts the
wake from PD_A: 200 cycles to READY, CLKL's first pulse on the next edge. A buffered reset
net (the place-and-route flow's job) would take back the cycle and the 0.4 ns.
