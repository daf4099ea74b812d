<!-- ---------------------------------------------------------------------------------------------
strongarm-power.md: latch and SR latch over their power share
---------------------------------------------------------------------------------------------- -->
# Latch: 114 uW at tt against ~100

Seen: latch and SR latch draw 114 uW at tt (83 ss, 157 ff), DOUT toggling every cycle into 10 fF
(blk_latch power_uw, `signoff sim signoff/papcal.toml blk_latch --schematic --corner tt`); the SR latch is
17 uW of it.

Cause: stage 2's hold PMOS (MIA/MIB) and NMOS pair conduct together from CLKL until DA/DB rise,
about a third of the latch's charge per cycle; the two NANDs and the tail gates most of the rest.
The hold current is also what keeps the near-balance decision inside the phase at ss.

Tried (build/h_latch/try.sp, latch alone, tt):
1. Clock gate 1u/3u NANDs, 3u/1u inverter in place of 2u/4u, 4u/2u: -8 uW, CLK to CLKL 81 ps at
   ss. Kept, with a NAND of its own for stage 1 (62 ps).
2. Stage-2 tail on CLKL through two inverters: no saving, CLKL to SP +80-100 ps at ss.
3. Tail 2u, MIA/MIB 2.5u, stage-1 NAND 3u (from 3u, 3u, 4u): -16 uW, +17 ps at ss. Kept.
The 0.2u input pair of the offset fix (strongarm-double-tail-offset.md) added 13 uW back.

Open: 14 % over the share. A run of random data toggles DOUT half as often (about -4 uW).
