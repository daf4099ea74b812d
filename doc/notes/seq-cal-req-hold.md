# papcal_seq: CAL_REQ synchroniser raced the counter clock

**Seen.** First synthesis: static timing with propagated clocks (syn/papcal_seq_sta.tcl,
typical Liberty) gave a hold violation of -0.08 ns from the second CAL_REQ synchroniser
flop (on CLK) to req_seen (on the gated counter clock). The counter clock leaves its
sg13g2_lgcp_1 about 0.24 ns after CLK (typical; 0.38 ns at the slow Liberty) while the
synchroniser's output moves 0.15 ns after CLK, so req_seen could take this cycle's value
instead of the last one. The gate-level bench passed anyway at zero delay: Icarus orders
such events arbitrarily, so a pass there proves nothing about this path.

**Cause.** A path from the free-running clock into a gated clock whose insertion delay
exceeds the source's clock-to-output; no clock-tree step balances them here.

**Fix.** The CAL_REQ synchroniser runs on the falling edge of CLK (still two flops on the
ungated clock), so its output changes half a cycle away from every rising edge, whatever
the insertion delay. Only req_seen and the clock gate's enable see it (short half-cycle
paths); the refresh starts from req_seen & ~req_seen2, both on the counter clock. A refresh
now starts on the third CLK edge after CAL_REQ rises. The gate-level bench runs with the
Liberty's delays (SDF from OpenSTA), so order no longer decides it.
