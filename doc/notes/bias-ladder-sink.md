# bias: the ladder's unit sink at low Vds

Seen: VREST 17 mV high at ss and 15 mV low at ff (blk_bias), with the ladder's two unit
sinks (sg13_lv_nmos w=2u l=1u on VBN) at the bottom of the ladder, under the PMOS replica
diode, i.e. at Vds = VLOR (0.16 V ss .. 0.6 V ff) against the diode's Vds = VBN (0.36-0.48 V).

Cause: at l=1u a unit's current moves about 12 % for 0.4 V of Vds (a unit at Vds = VDD-0.4 V
gave 10.7/11.2/11.6 uA for 10 uA at ss/tt/ff), and VLOR moves against VBN over the corners.

Fix: the two units sink at A (VDD-0.4 V) under a cascode whose gate VC = VBN + Vgs comes from
a cascode diode stacked on the IBIAS diode, so they work at Vds = VBN (20.0 uA +-0.5 % at
all corners). The replica MR takes only 5 uA from A through an inexact half unit at VLOR:
its +-10 % moves VREST by about +-2 %.
