# wellhold: the PRESET driver

Seen, in order:
1. Wells settled 8.5 mV under VREST at ff (static, PRESET held 300 ns). Cause: the feed
   switch (PMOS w=40u) dropped 8 mV at 200 uA, the ladder's top switch only 1 mV. Fix:
   the feed switch is 8 x the ladder's top switch at 8 x its current (same drop).
2. Still -6 mV at ff: the follower units (w=5u l=0.2u) at Vds ~0.9 V against the replica
   diode at Vds ~0.35 V: short-channel DIBL. Fix, partial: an NMOS diode under each
   follower brings its Vds near the replica's (ff static now -3.5 mV; tt +3 mV).
3. At PD_A's fall VLOR starts at VSS (tied in PD), so both followers start fully on: a
   4-6 mA peak from the wells, VLO pulled to 0.16 V, VLOR kicked to -0.7 V through the
   followers' gate capacitance (the PRESET follower is 40 units, ~0.5 pF on VLOR). VLO
   recovers by the end of PRESET. At PRESET's fall the switching kicks VLOR, VREST and VLO
   for about 20 ns.
4. Join switches of w=10u injected +4 mV into the wells at PRESET's fall; w=4u now.

Open: ss ends +12 mV off VREST (the bias is still settling, see bias-settling.md); the
kicks on VLOR; the peak current.

## Corners-and-core issue: ss ends 26.6 mV above VREST

Seen (wake ss, schematic, committed pump): the wells end PRESET 26.6 mV above VREST (limit 5).
A run to 100 ns with the wells, VREST, VLOR and VBN saved: VBN is still rising at PRESET's
fall (0.466 V at 92 ns against 0.477 V static), VREST overshoots to 1.00 V at 30 ns and comes
back with tau ~30 ns, and the wells lag the driver's WP by 12 mV.

A static study (papcal_bias with papcal_wellhold, PRESET held 900 ns, schematic) splits off the
static part: the wells settle on WP, which sits above VREST by 9.9 / 2.4 / -3.5 mV at ss / tt /
ff. The follower units run at Vds 0.14 V at ss (their drain on the NMOS diode XDP, 0.54 V)
against the replica MR's 0.50 V, and the replica's sink XMSR sits at Vds = VLOR (0.16 V at ss,
0.60 V at ff), so the replica's current moves with the corner too.

Attempts (all at ss unless said; none kept):
1. Follower drains on 2 RU (0.2 V) in place of the diode: static ss +4.8, tt -0.2, ff -4.9 mV;
   3 RU: +5.9 / +0.6 / -4.2 mV. ff comes nearer its limit and ss stays dynamic-bound.
2. The pump's VBN filter resistor XRB cut to about 200 ohm: VBN within 1.6 mV at 92 ns, wells
   still 23.8 mV above VREST at PRESET's fall (VLOR 11 mV off its static value).
3. Both together: 19.8 mV at PRESET's fall.

Open: the wells need about 60 ns more to settle at ss, or a bias that settles in under 40 ns
with the pump's filter capacitors on VBN; a replica sink whose Vds follows the unit diode's.
Row preset_w1/preset_w2 stays in signoff/pending.
