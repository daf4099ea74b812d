<!-- ---------------------------------------------------------------------------------------------
strongarm-kickback.md: the latch's kick on the preamp outputs
---------------------------------------------------------------------------------------------- -->
# StrongARM: kickback starves its own input pair

Seen: with a 6u/0.15u PMOS pair (then 12u/0.13u) the StrongARM took 450-580 ps to resolve a
20 mV input at tt/ss, and a wider pair was slower, not faster. The preamp outputs jumped from
0.59 V to 0.74-0.76 V as CLKL rose.

Cause: at the clock's rise the tail node T and the pair's drains XA/XB jump up; through the pair's
Cgs and Cgd they pull the preamp outputs up, and the preamp's diode loads (1/gm_p ~ 11 kohm) do not
hold them. The pair's Vsg falls from 0.6 to 0.45 V just when it should integrate.

Fix (first cut): 6 fF (cap_cmim 2u x 2u) from each StrongARM input to CLKB.

Double-tail latch: no neutralising caps (12 fF more on CLKB, ~9 uW). The common-mode kick is
99 / 110 / 121 mV at ss / tt / ff, the differential one 6.3 / 10.6 / 14.5 mV, most of it after
the decision (blk_latch kick_cm_mv, kick_dm_mv); it costs about 40 ps at ss (CLK to DOUT 431 ps
through the preamp against 62 + 228 + 102 ps for the ideal-input latch and the SR latch), and the
memory it could leave is below the bench's 0.02 mV step (memory_mv).
