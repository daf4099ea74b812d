* ----------------------------------------------------------------------------------------------
* drift.sp: hold drift, one well near VLO
* ----------------------------------------------------------------------------------------------
* Bench offset 37 mV, under the fast corner's 38.4 mV range (range bench, W2 at VLO).
* CI run of e7fa73a: W2 1.7 mV from VLO, offset -1.28 mV before the stop (the loop at its edge).
* At 38 mV both wells reached their limits and the servo slewed.
.param voff=37m
.include benches/drift.inc
.end
