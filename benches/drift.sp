* ----------------------------------------------------------------------------------------------
* drift.sp: hold drift, one well near VLO
* ----------------------------------------------------------------------------------------------
* Bench offset 37 mV: the fast corner's range is 38.4 mV (range bench, W2 at VLO), so the loop
* ends with W2 about 7 mV above VLO. At 38 mV both wells reached their limits and it slewed.
.param voff=37m
.include benches/drift.inc
.end
