# wellhold: hold leakage

Seen: 122 pA into each well at VDD-0.425 V, ff; 6.5 nA with the well at VDD.

Cause: the PD tie (PMOS w=0.5u l=1u, source and gate at VDD) leaks at Vsg = 0; at a well at
VDD the join switch (w=4u, gate VDD) has its source on the well at Vsg = 0, its other side
WP held at VLO.

Fix, partial: the PD tie is two PMOS in series (w=0.3u l=1u): 65 pA at VDD-0.425 V (limit
20 pA of the 200 pA budget). Open: the rest at VDD-0.425 V is not located yet; the join
switch at a well near VDD needs a longer channel or a stack.
