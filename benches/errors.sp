* ----------------------------------------------------------------------------------------------
* errors: wake, then 1 Gb/s PRBS7 past a bench offset
* ----------------------------------------------------------------------------------------------
* Bench offset: +15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl).
* Pins: PRBS7 at 1 Gb/s, +-10 mV, from 428 ns; sampling edges 430.5 + 2m ns, m = 0..126.
* Error counter: DOUT read 1.1 ns after each sampling edge, 1 V a wrong bit; a bit read while
* READY is low counts as wrong.
.include benches/slicer.inc
.include benches/prbs7.inc
.param tclk=2n vin=10m
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 0
VOS VOS 0 0
VG G 0 pulse(0 1 431.6n 1p 1p 100p {tclk})
VGE GE 0 pwl(0 1 684.4n 1 684.41n 0)
Cerr ERRC 0 1
Rerr ERRC 0 1e15
Berr 0 ERRC I = v(GE)*v(G)/100.2p*((abs(v(DOUT)/vdd - v(VEXP)) > 0.5) || (v(READY) < vdd/2) ? 1 : 0)
.save v(ERRC) v(READY) v(CAL_ERR) v(VHALF)
.control
alter @pair_m1[delvto] = 15m
tran 2n 686n 0 20p
let vh = v(VHALF)[0]
meas tran errors find v(errc) at=685n
meas tran t_ready when v(ready)=$&vh rise=1
meas tran cal_err_v find v(cal_err) at=685n
let ready_ns = (t_ready - 10n)*1e9
let cal_err = cal_err_v gt vh
echo "ready_ns = $&ready_ns"
echo "cal_err = $&cal_err"
.endc
.end
