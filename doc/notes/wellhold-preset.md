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
