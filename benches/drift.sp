* ----------------------------------------------------------------------------------------------
* drift.sp: hold drift, one well near VLO
* ----------------------------------------------------------------------------------------------
* Bench offset 38 mV, about 0.9 of the fast corner's range: the loop leaves one well near VLO.
.param voff=38m
.include benches/drift.inc
.end
