* ----------------------------------------------------------------------------------------------
* wake.sp: PD low to READY, +15 mV bench offset
* ----------------------------------------------------------------------------------------------
* Bench offset: +15 mV inside the input short (XM1 delvto, set by scripts/pair_offset.tcl).
* Servo windows, 96 cycles: o1 430-622 ns (after READY), o2 776-968 ns (after one refresh, final).
* Refresh: CAL_REQ 626-646 ns; READY again about 764 ns, before o2 (flag windows_ok).
.include benches/slicer.inc
.include benches/servo.inc
.param tclk=2n
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VREQ CAL_REQ 0 pwl(0 0 626n 0 626.03n {vdd} 646n {vdd} 646.03n 0)
VPIN VPIN 0 0
VSTEP STEP 0 pwl(0 0 429.9n 0 430n 1m 477.9n 1m 478n 0.1m 621.9n 0.1m 622n 0
+ 775.9n 0 776n 1m 823.9n 1m 824n 0.1m 967.9n 0.1m 968n 0)
Xstrobe G servo_strobe
Xservo DOUT STEP G VOS servo
Xdith STEP DITH dither
* node range (R15): the followers' nodes, the wells, the guards' and the pump's inner nodes
.save v(VOS) v(READY) v(PRESET) v(CAL_ERR) v(VHALF) v(VDD) i(VDD) v(xana.vrest)
.save v(xana.vlor) v(xana.vlo) v(xana.w1) v(xana.w2) v(xana.vbn) v(xana.xhold.s) v(xana.xhold.wp)
.save v(xana.xhold.m1) v(xana.xhold.m2) v(xana.xhold.g1) v(xana.xhold.g2)
.save v(xana.xhold.xgu1.t) v(xana.xhold.xgu2.t) v(xana.xhold.xgu1.o1) v(xana.xhold.xgu2.o1)
.save v(xana.xpump.xgu1.t) v(xana.xpump.xgu2.t) v(xana.xpump.xgu1.o1) v(xana.xpump.xgu2.o1)
.save v(xana.xpump.su1) v(xana.xpump.su2) v(xana.xpump.sd1) v(xana.xpump.sd2)
.save v(xana.xpump.vbu) v(xana.xpump.vbd) v(xana.xpump.g1) v(xana.xpump.g2)
.control
alter @pair_m1[delvto] = 15m
tran 2n 970n 0 20p
let vh = v(VHALF)[0]
* VDD after its 1 ns power-up (benches/slicer.inc); pu masks the power-up out of R15's range
let vddv = vecmax(v(VDD))
let pu = time ge 2n
meas tran tr1 when v(ready)=$&vh rise=1
meas tran tr2 when v(ready)=$&vh rise=2
meas tran tpf when v(preset)=$&vh fall=1
meas tran w1p find v(xana.w1) at=$&tpf
meas tran w2p find v(xana.w2) at=$&tpf
meas tran vrp find v(xana.vrest) at=$&tpf
let t_pd_ns = 10
let t_ready1_ns = tr1*1e9
let t_ready2_ns = tr2*1e9
* both READYs before their servo windows
let windows_ok = (tr1 lt 430n) and (tr2 lt 776n)
* R1: wells at PRESET's fall
let preset_w1_mv = abs(w1p - vrp)*1e3
let preset_w2_mv = abs(w2p - vrp)*1e3
* R3: W1 - W2 over the 16 fine cycles before READY
let dw = v(xana.w1) - v(xana.w2)
let ta = tr1 - 32n
meas tran dwmax max dw from=$&ta to=$&tr1
meas tran dwmin min dw from=$&ta to=$&tr1
let dw_pp_mv = (dwmax - dwmin)*1e3
* R4: wells' common mode at READY
let cm = (v(xana.w1) + v(xana.w2))/2 - v(xana.vrest)
meas tran cmr find cm at=$&tr1
let cm_mv = abs(cmr)*1e3
meas tran erv find v(cal_err) at=969n
let cal_err = erv gt vh
echo "t_pd_ns = $&t_pd_ns"
echo "t_ready1_ns = $&t_ready1_ns"
echo "t_ready2_ns = $&t_ready2_ns"
echo "windows_ok = $&windows_ok"
echo "preset_w1_mv = $&preset_w1_mv"
echo "preset_w2_mv = $&preset_w2_mv"
echo "dw_pp_mv = $&dw_pp_mv"
echo "cm_mv = $&cm_mv"
echo "cal_err = $&cal_err"
* R15: lowest and highest of each node from 2 ns to the end, and the peak supply current
set np = ( vlor vlo w1 w2 vbn xhold.s xhold.wp xhold.m1 xhold.m2 xhold.g1 xhold.g2 xhold.xgu1.t xhold.xgu2.t xhold.xgu1.o1 xhold.xgu2.o1 xpump.xgu1.t xpump.xgu2.t xpump.xgu1.o1 xpump.xgu2.o1 xpump.su1 xpump.su2 xpump.sd1 xpump.sd2 xpump.vbu xpump.vbd xpump.g1 xpump.g2 )
set nl = ( vlor vlo w1 w2 vbn s wp m1 m2 hg1 hg2 hgu1_t hgu2_t hgu1_o1 hgu2_o1 pgu1_t pgu2_t pgu1_o1 pgu2_o1 su1 su2 sd1 sd2 vbu vbd pg1 pg2 )
let node_min_v = vddv
let node_max_v = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let lo = vecmin(v(xana.$np[$k])*pu + vddv*(1 - pu))
  let hi = vecmax(v(xana.$np[$k])*pu)
  echo "min_$nl[$k] = $&lo"
  echo "max_$nl[$k] = $&hi"
  let node_min_v = node_min_v*(node_min_v le lo) + lo*(lo lt node_min_v)
  let node_max_v = node_max_v*(node_max_v ge hi) + hi*(hi gt node_max_v)
end
let node_over_vdd_v = node_max_v - vddv
let i_peak_ma = -vecmin(i(VDD)*pu)*1e3
echo "node_min_v = $&node_min_v"
echo "node_over_vdd_v = $&node_over_vdd_v"
echo "i_peak_ma = $&i_peak_ma"
linearize v(VOS)
let vos = v(vos)
let rail = 0*vos + 48m
set wr_singlescale
set wr_vecnames
let win = (time gt 429n) and (time lt 622n)
wrdata servo_o1.dat vos rail win
let win = (time gt 775n) and (time lt 968n)
wrdata servo_o2.dat vos rail win
.endc
.end
