* ----------------------------------------------------------------------------------------------
* drift_zero.sp: hold drift, no bench offset
* ----------------------------------------------------------------------------------------------
.param voff=0
.include benches/drift.inc
.end
