# StrongARM: kickback starves its own input pair

Seen: with a 6u/0.15u PMOS pair (then 12u/0.13u) the StrongARM took 450-580 ps to resolve a
20 mV input at tt/ss, and a wider pair was slower, not faster. The preamp outputs jumped from
0.59 V to 0.74-0.76 V as CLKL rose.

Cause: at the clock's rise the tail node T and the pair's drains XA/XB jump up; through the pair's
Cgs and Cgd they pull the preamp outputs up, and the preamp's diode loads (1/gm_p ~ 11 kohm) do not
hold them. The pair's Vsg falls from 0.6 to 0.45 V just when it should integrate.

Fix: 6 fF (cap_cmim 2u x 2u) from each StrongARM input to CLKB, which falls at the same instant
and cancels most of the common-mode kick: delay from CLKL 685/752 -> 380/447 ps (rise/fall) at tt,
1090 -> 780/885 ps at ss (build/dbg/sl.sp, the slicer with an ideal CLKL).
Still open: at ss (1.08 V, -20 C) the outputs sit near 0.5 V, where both cross-coupled pairs are
barely on, for about 300 ps before they part; see strongarm-slow-at-ss.md.
