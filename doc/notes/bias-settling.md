# bias: settling after PD_A falls

Seen: VREST within 1 % after 48-54 ns, but VLOR within 1 % of itself (3.7 mV at tt) only
after 72-92 ns; the target is 60 ns. With the wellhold's PRESET follower on VLOR the wells
at the end of PRESET are off by +12 mV at ss (blk_hold) for the same reason.

Cause: VBN starts from ground and only the 10 uA of IBIAS charges its gate load (32 unit
gates assumed in the bench: preamp tail, pump, ladder): about 30 ns of slewing, then a tail
with tau ~ 7 ns; every current of the block follows it, and VLOR's error is the ladder
current's error times 0.4 V.

Open: a start-up boost of VBN (a short pulse of extra current, stopped by a replica of the
diode) or a smaller VBN load. Not done in this cut.
