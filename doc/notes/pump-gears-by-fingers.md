# pump: gears by fingers (a variant, not kept)

Tried: each pump as 8 equal fingers, 1 on in the fine gear and 8 in the coarse, all on the
same gate bias (a fine bias of 1/8 the current had given fine steps near 1/3 of coarse). The
down bias became VBN through an RC, the up fingers' gates switched from VDD to VBU.

Seen (wake, schematic, one run each, against the pump kept):
| figure at ss | fingers | kept |
|---|---|---|
| residual after +15 mV (mV) | 0.125 | 0.082 |
| wells' common mode at READY vs VREST (mV) | 44.7 | 0.04 |
| wells at the end of PRESET vs VREST (mV) | 31.5 | 26.6 |

At tt and ff its wake runs stopped with 'timestep too small' (857 ns, 1.135 us), before the
d_cosim fix of bench-timestep-too-small.md. Cause of the common-mode miss not traced. Not
kept; the pump of commit d3f3956 stays.
