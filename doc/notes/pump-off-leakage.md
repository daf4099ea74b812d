# pump: off-leakage into the wells

Seen: 4.25 nA out of each well at VDD-0.425 V, ff, CAL low.

Cause: with the pump off the OTA is off and D, U, Z floated up near VDD; each open well
switch (PMOS w=4u l=0.13u, gate at VDD) then had its source at VDD: Vsg = 0, Vds = 0.425 V.

Fix, partial: D is tied to VLO when en is low (U and Z follow through the closed dump
switches), so the well side is the source: 64 pA at VDD-0.425 V, 280 pA at VDD-0.2 V.

Open: at a well near VDD the open switch is at Vsg = 0 whatever the other side does: 13 nA
at ff. Needs long-channel or stacked off switches in the well paths (cost: on-resistance
and gate kicks) - and with PD_A high the wellhold ties VLO to VDD, so the bench's PD window
(wells forced low) shows 13 nA; in the macro the wells are at VDD in PD.

Second round: the well switches now see the guard node Gi (a follower of the well) on their
other side when the pump is off, so Vds is the guard's offset. blk_leak at ff, with the
5T guard: -4.5 pA at VDD-0.425 V, 51 pA at VDD-0.2 V, 10.8 nA at VDD; with the final
two-stage guard: 173 pA, 276 pA, 7.9 nA: worse at the low end, cause not located yet
(the guard's behaviour at a well forced 0.425 V under VDD, or the dummies' gates). Still open: a well at VDD (the guard cannot pull Gi to VDD while the
fine tails draw from it) and PD_A high with the wells forced low (guards off; in the macro
the wellhold ties the wells to VDD in PD).
