* ----------------------------------------------------------------------------------------------
* blk_hold: PRESET, then VLO idle and with pump packets
* ----------------------------------------------------------------------------------------------
* Wells carry 0.3 pF more each (the preamp's n-wells and junctions).
* PD_A falls at 100 ns (IBIAS on); bias settle 64 ns; PRESET 164-180 ns, then CAL.
* VLO idle 300-400 ns; 400-600 ns: coarse down packets into VLO, 35 uA for 0.4 ns every 2 ns
* (the pump's worst steady case, R13).
vdd vdd 0 {vdd}
vss vssw 0 0
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.03n 0)
vpr pr 0 pwl(0 0 164n 0 164.03n {vdd} 180n {vdd} 180.03n 0)
iib vdd ibias pwl(0 0 100n 0 100.03n 10u)
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
* CAL from the PRESET fall, as the sequencer gives it: the packets come while CAL
vcal cal 0 pwl(0 0 180n 0 180.03n {vdd})
xh vdd vssw w1 w2 vlo vrest vlor pr pd cal papcal_wellhold
cw1 w1 vdd 0.3p
cw2 w2 vdd 0.3p
* VBN load of the other blocks (as in blk_bias)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=32
ipk vdd vlo pulse(0 35u 400.5n 20p 20p 0.4n 2n 100)
.tran 20p 600n
.save v(vdd) v(w1) v(w2) v(vrest) v(vlo) i(vss) i(vdd) v(vlor) v(xh.s) v(xh.wp)
+ v(xh.m1) v(xh.m2) v(xh.xgu1.t) v(xh.xgu2.t) v(xh.xgu1.o1) v(xh.xgu2.o1) v(xh.g1) v(xh.g2)
+ v(ibias) v(xb.top) v(xb.vc) v(xh.pnd) v(xh.nw)
.control
run
meas tran vdd_v avg v(vdd) from=300n to=400n
meas tran w1_end find v(w1) at=179.9n
meas tran w2_end find v(w2) at=179.9n
meas tran vrest_end find v(vrest) at=179.9n
meas tran vrest_fin avg v(vrest) from=300n to=400n
meas tran w1_late avg v(w1) from=182n to=190n
meas tran w2_late avg v(w2) from=182n to=190n
meas tran isink_pk max i(vss) from=100n to=180n
* node range over the wake, from PD_A's fall; guard tails t, outputs and join nodes included
let wk = time ge 100n
let nodes_lo = 10
let nodes_hi = -10
meas tran vlo_idle avg v(vlo) from=300n to=400n
meas tran vlo_pump avg v(vlo) from=500n to=600n
meas tran vlo_pk max v(vlo) from=500n to=600n
let preset_err_w1_mv = (w1_end - vrest_end)*1000
let preset_err_w2_mv = (w2_end - vrest_end)*1000
let preset_err_w1_final_mv = (w1_end - vrest_fin)*1000
let preset_err_w2_final_mv = (w2_end - vrest_fin)*1000
let hold_w1_vs_vrest_mv = (w1_late - vrest_fin)*1000
let preset_sink_peak_ma = isink_pk*1000
let vlo_below_vdd_idle_v = vdd_v - vlo_idle
let vlo_below_vdd_pump_v = vdd_v - vlo_pump
let vlo_below_vdd_pkmin_v = vdd_v - vlo_pk
echo "preset_err_w1_mv = $&preset_err_w1_mv"
echo "preset_err_w2_mv = $&preset_err_w2_mv"
echo "preset_err_w1_final_mv = $&preset_err_w1_final_mv"
echo "preset_err_w2_final_mv = $&preset_err_w2_final_mv"
let after_w1_mv = (w1_late - vrest_fin)*1000
let after_w2_mv = (w2_late - vrest_fin)*1000
echo "after_preset_w1_mv = $&after_w1_mv"
echo "after_preset_w2_mv = $&after_w2_mv"
echo "preset_sink_peak_ma = $&preset_sink_peak_ma"
echo "vlo_below_vdd_idle_v = $&vlo_below_vdd_idle_v"
echo "vlo_below_vdd_pump_v = $&vlo_below_vdd_pump_v"
echo "vlo_below_vdd_pkmin_v = $&vlo_below_vdd_pkmin_v"
set nn = ( vlor vlo w1 w2 xh.s xh.wp xh.m1 xh.m2 xh.xgu1.t xh.xgu2.t xh.xgu1.o1 xh.xgu2.o1 xh.g1 xh.g2 ibias xb.top xb.vc xh.pnd xh.nw )
set nlo = ( vlor_min_v vlo_min_v w1_min_v w2_min_v s_min_v wp_min_v m1_min_v m2_min_v guard1_t_min_v guard2_t_min_v guard1_o1_min_v guard2_o1_min_v guard1_out_min_v guard2_out_min_v ibias_min_v ladder_top_min_v vc_min_v wake_latch_min_v feed_min_v )
set nhi = ( vlor_max_v vlo_max_v w1_max_v w2_max_v s_max_v wp_max_v m1_max_v m2_max_v guard1_t_max_v guard2_t_max_v guard1_o1_max_v guard2_o1_max_v guard1_out_max_v guard2_out_max_v ibias_max_v ladder_top_max_v vc_max_v wake_latch_max_v feed_max_v )
let k = 1
foreach n $nn
  let lo = vecmin(v($n) + 10*(1 - wk))
  let hi = vecmax(v($n) - 10*(1 - wk))
  set la = $nlo[$&k]
  set lb = $nhi[$&k]
  echo "$la = $&lo"
  echo "$lb = $&hi"
  if lo lt nodes_lo
    let nodes_lo = lo
  end
  if hi gt nodes_hi
    let nodes_hi = hi
  end
  let k = k + 1
end
let ipk = vecmax(-i(vdd)*wk)*1000
echo "node_min_v = $&nodes_lo"
echo "node_max_v = $&nodes_hi"
echo "vdd_peak_ma = $&ipk"
wrdata wave.txt v(w1) v(w2) v(vrest) v(vlo) v(vlor) i(vss)
.endc
.end
