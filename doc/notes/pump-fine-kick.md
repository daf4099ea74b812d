# pump: fine steps and the switched nodes' gate kicks

Seen (pump_fast tt, break before make, guards in place): fine steps 0.89 mV up on W2 but
-0.17 mV "down" on W1 (should be +-0.34 mV each); both wells gained charge at every fine
packet.

Cause: with break before make, U or Z floats for a gate delay between the dump switch
opening and the well switch closing, and takes the dump switch's gate kick (its gate rises
1.2 V): U jumped ~25 mV, Z ~15 mV, and that charge (C_U x 25 mV ~ 2 fC) went into the well
when the well switch closed: more than a fine packet (1.6 fC). Make before break instead
(tried: dump gates NOR(nA, eA)) shared the packet's current with the guard and halved the
coarse step.

Fix, partial: a kick dummy on each switched node (PMOS with source and drain on the node,
gate on the dump gate's complement). w=3u over-corrected (W1 fine up -0.30 mV); w=1.5u,
after the timer fix: fine steps 0.50 / 0.93 / 0.10 / 0.73 mV (W1 down, W2 up, W1 up, W2
down) at tt, coarse/fine 5.5 at every corner (target 8 +-25 %).

Open: W1's fine up step is near zero and the paths A and B are not symmetric (U1's dump
has its dB switch on the guard side, U2's dA switch on the node side; the floating node
differs). A symmetric dump (one switch a node, gated by dA | dB) and a kick dummy sized
from the node's real capacitance are the next steps.
