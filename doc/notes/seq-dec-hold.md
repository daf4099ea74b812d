# papcal_seq: DEC sampled on a late clock

**Seen.** With DEC's earliest change at 0.3 ns after the CLK edge (architecture: the SR
latch's output moves 0.3-0.6 ns after CLK), the DEC flop on the counter clock had a hold
slack of -0.13 ns at the slow Liberty and +0.03 ns at typical: that clock drives twenty
flops from one sg13g2_lgcp_1 and arrives 0.26-0.38 ns after CLK, so it could take the new
decision, or go metastable on it.

**Cause.** One clock gate for all the gated flops, so a large load and a late edge.

**Fix.** The two decision flops (dec_q, tog_q) have a clock gate of their own with the same
enable and a light load; DEC enters dec_q directly, and the toggle is registered (tog_q) so
DEC drives one XOR at most. Hold slack on DEC is now +0.24 ns at typical, +0.20 ns at slow,
+0.26 ns at fast; the new crossing, tog_q to the toggle counter, holds by +0.10 ns (fast).
The registered toggle leaves the very last fine decision out of the 32-comparison window.
