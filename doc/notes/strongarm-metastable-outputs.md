<!-- ---------------------------------------------------------------------------------------------
strongarm-metastable-outputs.md: both outputs lifted near balance
---------------------------------------------------------------------------------------------- -->
# Latch: both SP and SN rise near balance

Seen: with output inverters of high threshold (3u/0.3u), 0.1 mV at the latch input lifted the
losing output to 0.97 V at tt before it fell (build/h_latch/try.sp, 2026-12-24).

Cause: near balance OA and OB both hang at ~0.55-0.6 V, at or above an inverter threshold.

Fix: output inverters 1.2u / 2u (threshold below VDD/2). The losing output now rises to at most
129 / 220 / 193 mV at ss / tt / ff (blk_latch loser_mv), under the pump's 0.3 VDD reading of a
low; the cost is ~15 ps at ss.
