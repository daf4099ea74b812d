* ----------------------------------------------------------------------------------------------
* wake.sp: whole slicer, one wake to READY
* ----------------------------------------------------------------------------------------------
* Inputs at vcm, no bench offset; the kit's mismatch of the run. PD falls at 10 ns and READY
* rises 402.5 ns later; the run ends at 422 ns, the wells holding (the agreement's offset: the
* whole analog slicer's servo on these wells, benches/model/raw.sp).
.include benches/slicer.inc
.param tclk=2n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 0
VPIN VPIN 0 0
VOS VOS 0 0
.save v(READY) v(CAL_ERR) v(xana.w1) v(xana.w2)
.control
tran 2n 422n 0 20p
linearize v(READY) v(CAL_ERR) v(xana.w1) v(xana.w2)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(READY) v(CAL_ERR) v(xana.w1) v(xana.w2)
.endc
.end
