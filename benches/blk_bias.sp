* ----------------------------------------------------------------------------------------------
* blk_bias: papcal_bias alone
* ----------------------------------------------------------------------------------------------
* Loads: 32 VBN units of gate, 44 follower units on VLOR.
* Settling: the last time each node is outside 1 % of its final value.
.param tpd=200n
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+30p} 0 600n 0 {600n+30p} {vdd})
iib vdd ibias pwl(0 0 {tpd} 0 {tpd+30p} 10u 600n 10u {600n+30p} 0)
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
* VBN load: 32 unit NMOS gates (preamp tail 15, pump tail up to ~17)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=32
* VLOR load: 44 follower units (VLO clamp 4, PRESET 40), source near VDD-0.4
vfs fs 0 {vdd-0.4}
xlr fs vlor fs fs sg13_lv_pmos w=5u l=0.2u m=44
.option interp
.tran 50p 1000n
.save v(vdd) v(vrest) v(vlor) v(vbn) v(xb.A) i(vdd) v(pd) v(ibias)
.control
run
wrdata wave.txt v(vbn) v(vrest) v(vlor)
meas tran vrest_v   avg v(vrest) from=540n to=590n
meas tran a_v       avg v(xb.A) from=540n to=590n
meas tran vlor_v    avg v(vlor) from=540n to=590n
meas tran vbn_v     avg v(vbn) from=540n to=590n
meas tran ibias_v   avg v(ibias) from=540n to=590n
meas tran vdd_v avg v(vdd) from=540n to=590n
meas tran iact      avg i(vdd) from=540n to=590n
meas tran ipd       avg i(vdd) from=900n to=1000n
let vrest_err_mv = (vrest_v - vdd_v + 0.2)*1000
let vlo_ref_err_mv = (a_v - vdd_v + 0.4)*1000
let vlo_ref_below_vdd_v = vdd_v - a_v
let vlor_v_ = vlor_v
let ibias_headroom_v = vdd_v - ibias_v
let i_total_ua = -iact*1e6
let i_pd_na = -ipd*1e9
* settling to 1 % after PD_A falls, last time each node is outside 1 % of its final value
let win = (time gt 200e-9) * (time lt 590n)
let o_r = (abs(v(vrest)-vrest_v) gt 0.01*vrest_v) * win * time
let o_l = (abs(v(vlor)-vlor_v) gt 0.01*vlor_v) * win * time
let o_b = (abs(v(vbn)-vbn_v) gt 0.01*vbn_v) * win * time
let t_settle_vrest_ns = (vecmax(o_r) - 200e-9)*1e9
let t_settle_vlor_ns = (vecmax(o_l) - 200e-9)*1e9
let t_settle_vbn_ns = (vecmax(o_b) - 200e-9)*1e9
let t_settle_ns = t_settle_vrest_ns
if t_settle_vlor_ns gt t_settle_ns
  let t_settle_ns = t_settle_vlor_ns
end
if t_settle_vbn_ns gt t_settle_ns
  let t_settle_ns = t_settle_vbn_ns
end
echo "vrest_err_mv = $&vrest_err_mv"
echo "vlo_ref_err_mv = $&vlo_ref_err_mv"
echo "vlo_ref_below_vdd_v = $&vlo_ref_below_vdd_v"
echo "vlor_v = $&vlor_v_"
echo "vbn_v = $&vbn_v"
echo "ibias_headroom_v = $&ibias_headroom_v"
echo "i_total_ua = $&i_total_ua"
echo "i_pd_na = $&i_pd_na"
echo "t_settle_vrest_ns = $&t_settle_vrest_ns"
echo "t_settle_vlor_ns = $&t_settle_vlor_ns"
echo "t_settle_vbn_ns = $&t_settle_vbn_ns"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
