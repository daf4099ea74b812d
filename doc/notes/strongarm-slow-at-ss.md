<!-- ---------------------------------------------------------------------------------------------
strongarm-slow-at-ss.md: the single-tail latch too slow at ss
---------------------------------------------------------------------------------------------- -->
# Slicer delay at ss misses the row

Seen: the delay bench (CLK pin -> kit clock gate -> CLKL -> StrongARM -> SR latch -> DOUT, 10 mV,
10 fF) gives 639 ps at tt and 1191 ps at ss against 800 ps (`signoff sim signoff/papcal.toml delay
--corner ss`, 2026-12-23). The kit's clock gate and AND take about 300 ps of it at ss.

Cause: a PMOS-input StrongARM at 1.08 V and -20 C. Its outputs rise together to about one NMOS
threshold (0.5 V) before regeneration; there the NMOS cross pair (Vgs 0.5 V) and the PMOS cross pair
(Vsg ~0.45 V) are both barely on, so they part slowly. Wider input pair and tail (12u/16u), wider
cross pairs, the pair's body on its source, and a stronger SR latch each moved the ss delay by less
than 20 ps (build/dbg, recorded runs above).

Fix: a double-tail latch with its own clock gate on transistors (strongarm-double-tail-offset.md
has the sizes' reasons). Block bench blk_latch (`signoff sim signoff/papcal.toml blk_latch
--schematic --corner ss`): CLK pin to CLKL 62 ps, CLKL to SP/SN 228 ps at 20 mV, CLK pin to DOUT 431 ps through
the real preamp at 10 mV (tt 359, ff 358); 0.1 mV decides 632 ps after CLKL.
