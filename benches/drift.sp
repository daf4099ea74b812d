* ----------------------------------------------------------------------------------------------
* drift.sp: hold drift, one well near VLO
* ----------------------------------------------------------------------------------------------
* Bench offset 34 mV, 4 mV inside the fast corner's 38.4 mV range (range bench, W2 at VLO).
* At 37 mV the wake left the loop at its range edge (VREST 13 mV under VDD - 0.2 V at ff, the
* common-mode loop holding the wells round it) and the servo slewed (doc/notes/drift-well-below-vlo.md).
.param voff=34m
.include benches/drift.inc
.end
