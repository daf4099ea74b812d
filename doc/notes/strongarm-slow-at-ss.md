# Slicer delay at ss misses the row

Seen: the delay bench (CLK pin -> kit clock gate -> CLKL -> StrongARM -> SR latch -> DOUT, 10 mV,
10 fF) gives 639 ps at tt and 1191 ps at ss against 800 ps (`signoff sim signoff/papcal.toml delay
--corner ss`, 2026-12-23). The kit's clock gate and AND take about 300 ps of it at ss.

Cause: a PMOS-input StrongARM at 1.08 V and -20 C. Its outputs rise together to about one NMOS
threshold (0.5 V) before regeneration; there the NMOS cross pair (Vgs 0.5 V) and the PMOS cross pair
(Vsg ~0.45 V) are both barely on, so they part slowly. Wider input pair and tail (12u/16u), wider
cross pairs, the pair's body on its source, and a stronger SR latch each moved the ss delay by less
than 20 ps (build/dbg, recorded runs above).

Fix: not made yet. Next attempt: a double-tail latch (PMOS-input integrating stage, then a
separate full latch with its own tail), whose latch starts from a full inverter pair. The row
stays in signoff/pending with 1191 ps.
