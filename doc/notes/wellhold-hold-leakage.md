# wellhold: hold leakage

Seen: 122 pA into each well at VDD-0.425 V, ff; 6.5 nA with the well at VDD.

Cause: the PD tie (PMOS w=0.5u l=1u, source and gate at VDD) leaks at Vsg = 0; at a well at
VDD the join switch (w=4u, gate VDD) has its source on the well at Vsg = 0, its other side
WP held at VLO.

Fix, partial: the PD tie is two PMOS in series (w=0.3u l=1u): 65 pA at VDD-0.425 V (limit
20 pA of the 200 pA budget). Open: the rest at VDD-0.425 V is not located yet; the join
switch at a well near VDD needs a longer channel or a stack.

## Corners-and-core issue: the row wired, 5 to 14 times over

blk_leak is now the row hold_leak (at most 200 pA a point, ff). Its first run in this issue
(`signoff sim signoff/papcal.toml blk_leak --corner ff`, schematic blocks, the pump of commit
d3f3956): from each well about 1.0 nA out (W1: 1482 pA at VDD-0.425 V, 977 pA at VDD-0.2 V,
229 pA at VDD-0.05 V) and 2.7 nA in with the well at VDD (W2: 1038 / 977 / 188 pA and 2.2 nA).
In the whole circuit, drift_zero (no bench offset, ff, extracted core) moved 1.7 mV in
100 us (limit 1).

Not located yet: the pump's guards now run in hold on sub-uA currents (the pump of this
issue), which this bench includes and the second round did not. No attempt at a fix in this
issue: rows hold_leak and drift_zero stay in signoff/pending.
