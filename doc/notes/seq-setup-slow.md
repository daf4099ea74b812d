# papcal_seq: setup failed at the slow Liberty

**Seen.** First synthesis: setup slack -0.63 ns at 500 MHz with the slow Liberty
(1.08 V, 125 C), propagated clocks; +0.29 ns at typical. The worst path ran from the phase
flops through eight gates: the end-of-phase decode (cnt == 0), the convergence check and
the counter's load multiplexer.

**Cause.** The counter's load depended on the check (extension or READY), and the end of a
phase was decoded from the count in the same cycle.

**Fix.** last_q, the end of a phase, is a flop set one cycle ahead from cnt == 1; the
counter loads at every phase end whatever the check says (in READY the count is unused);
the check is read from the toggle counter and one registered toggle bit. Slack is now
+0.11 ns at slow (the half-cycle enable path of the counter's clock gate), +0.43 ns at
typical, +0.62 ns at fast. The slow Liberty is at 125 C; the ss corner is -20 C, which the
transistor bench covers.
