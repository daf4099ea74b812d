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

Fix (corners-and-core issue): a start-up boost on VBN. A sense unit (XS1) against a weak
pull-up (XS2) turns a PMOS source (XMBS, through XMBE, off in PD) on while VBN is low; it
stops about 20 mV under the final VBN. blk_bias at ss (`signoff sim signoff/papcal.toml
blk_bias --corner ss`): VBN within 1 % in 18.6 ns, VREST in 29.3 ns, VLOR in 68 ns (was 92);
tt 44 ns, ff 51 ns in all. VLOR's tail is the ladder foot A settling after VBN's early
undershoot (A 50 mV high at 8 ns), then VLOR (44 follower units of gate) following it through
MR at 5 uA; at the end of PRESET (84 ns after PD_A falls) VLOR is within 0.4 mV at ss.
The PD ties of A, VC and the IBIAS pin give every node a DC path in PD (R5, review round 2).
