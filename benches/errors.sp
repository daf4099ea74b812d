* errors: the whole slicer wakes, calibrates and slices PRBS7 at +-10 mV, 500 MHz (make sim).
* papcal's analog blocks (cells/papcal.sp: papcal_analog) with the synthesised sequencer in d_cosim
* (benches/cosim/papcal_seq.inc), wired as papcal. RST_N (the lane's power-on reset) rises at 5 ns,
* PD falls at 10 ns; the pins rest at vcm through the lane's 200 ohm sources until READY (about
* 414 ns); from 499.5 ns they carry 127 bits of PRBS7.
* A bench counter reads DOUT 1.1 ns after each sampling edge and adds 1 V a wrong bit. The d_cosim
* sequencer gives CLKL with no clock-gate delay, so the ss figure leaves out the ~300 ps of the kit's
* clock gate that the delay bench counts (1191 ps CLK pin to DOUT at ss, past this strobe).
* Figures: errors (bits wrong of 127), ready_ns (PD low to READY), cal_err (0/1 at the end), and
* power_mw: the supply's average power while slicing (520-750 ns), IBIAS included (it is drawn from
* VDD here); the sequencer's share is not in it (d_cosim: see seq_gates for its transistor power).
* The same deck is the power bench.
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
IB VDD IBIAS 10u
EP INPS 0 vol = 'vcm + v(VDATA)/2'
EN INNS 0 vol = 'vcm - v(VDATA)/2'
RSP INPS INP 200
RSN INNS INN 200
Xana VDD VSS INP INN IBIAS DOUT DOUTB PD_A CLKL PRESET CAL GEAR papcal_analog
Xseq CLK PD RST_N CAL_REQ DOUT PD_A CLKL PRESET CAL GEAR READY CAL_ERR VDD VSS papcal_seq_dig
CLP DOUT 0 10f
CLN DOUTB 0 10f
* error counter: a 100 ps window 1.1 ns after each edge from 500.5 ns, 127 windows
VG G 0 pulse(0 1 501.6n 1p 1p 100p {tclk})
VGE GE 0 pwl(0 1 754.4n 1 754.41n 0)
Cerr ERRC 0 1
Rerr ERRC 0 1e15
Berr 0 ERRC I = v(GE)*v(G)/100.2p*(abs(v(DOUT)/vdd - v(VEXP)) > 0.5 ? 1 : 0)
.save v(ERRC) v(READY) v(CAL_ERR) v(DOUT) i(VDD) v(VDD)
.control
tran 2n 760n
meas tran errors find v(errc) at=758n
meas tran t_ready when v(ready)=0.6 rise=1
meas tran cal_err_v find v(cal_err) at=758n
let ready_ns = (t_ready - 10n)*1e9
meas tran idd avg i(vdd) from=520n to=750n
let vdd_v = v(VDD)[0]
let power_mw = -idd*vdd_v*1e3
echo "power_mw = $&power_mw"
let cal_err = cal_err_v gt 0.6
echo "ready_ns = $&ready_ns"
echo "cal_err = $&cal_err"
.endc
.end
