<!-- ---------------------------------------------------------------------------------------------
srlatch-slow.md: SR latch of the first cut too slow
---------------------------------------------------------------------------------------------- -->
# SR latch: SN to DOUT 220 ps at ss

Seen: SN at 50 % to DOUT at 50 % took ~220 ps at ss, 10 fF, against 120 (blk_latch, first run,
2026-12-24); DOUT also went up to 1.14 V on the way.

Cause: SN pulled Q low through 2u against a weak latch, then the latch's 1u PMOS lifted QB, then
the buffer turned: three stages, one of them weak.

Fix: push-pull drivers on DOUT and DOUTB (SP: PMOS on DOUT through its complement, NMOS on DOUTB;
SN the reverse) and a weak long keeper between them. 102 ps at ss, 63 at tt, 42 at ff (sr_ps).
