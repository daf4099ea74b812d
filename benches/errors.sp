* ----------------------------------------------------------------------------------------------
* errors: wake, then 127 bits of PRBS7 at +-10 mV
* ----------------------------------------------------------------------------------------------
* Sequencer: synthesised gates in d_cosim (benches/cosim/papcal_seq.inc).
* RST_N rises at 5 ns, PD falls at 10 ns; PRBS7 from 499.5 ns.
* Error counter: DOUT read 1.1 ns after each sampling edge, 1 V a wrong bit.
* Whole-circuit time: reltol 1e-3 over the project's 1e-4 (doc/notes/bench-sim-time.md).
.option reltol=1e-3
.include cells/papcal.sp
.include benches/cosim/papcal_seq.inc
.include benches/prbs7.inc
.param tclk=2n vin=10m
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VPD PD 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
VRST RST_N 0 pwl(0 0 5n 0 5.03n {vdd})
VREQ CAL_REQ 0 0
IB VDD IBIAS pwl(0 0 10n 0 10.03n 10u)
* Wire and pad of the lane's bias line: an ideal source into gates alone stopped seeds with
* 'timestep too small' at IBIAS (doc/notes/bench-timestep-too-small.md).
CIB IBIAS 0 100f
EP INPS 0 vol = 'vcm + v(VDATA)/2'
EN INNS 0 vol = 'vcm - v(VDATA)/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDD VSS INP INN CLK IBIAS DOUT DOUTB PD_A CLKEN PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKEN PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
* error counter: a 100 ps window 1.1 ns after each edge from 500.5 ns, 127 windows
VG G 0 pulse(0 1 501.6n 1p 1p 100p {tclk})
VGE GE 0 pwl(0 1 754.4n 1 754.41n 0)
Cerr ERRC 0 1
Rerr ERRC 0 1e15
Berr 0 ERRC I = v(GE)*v(G)/100.2p*(abs(v(DOUT)/vdd - v(VEXP)) > 0.5 ? 1 : 0)
.save v(ERRC) v(READY) v(CAL_ERR) v(DOUT)
.control
* The d_cosim devices would cut trtol to 1 for the whole circuit (doc/notes/bench-sim-time.md).
set xtrtol=7
tran 2n 760n
meas tran errors find v(errc) at=758n
meas tran t_ready when v(ready)=0.6 rise=1
meas tran cal_err_v find v(cal_err) at=758n
let ready_ns = (t_ready - 10n)*1e9
let cal_err = cal_err_v gt 0.6
echo "ready_ns = $&ready_ns"
echo "cal_err = $&cal_err"
.endc
.end
