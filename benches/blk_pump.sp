* ----------------------------------------------------------------------------------------------
* blk_pump: pump steps, common mode and clock stops
* ----------------------------------------------------------------------------------------------
* Bias, wellhold and pump; 0.3 pF more a well (the preamp's n-wells and junctions).
* PD_A falls at 10 ns, PRESET 10-90 ns, CAL from 99 ns, CLKL from 100 ns.
* Segments of 20 cycles (k = cycle): decisions in runs of 10 ones, 10 zeros.
*   s0 coarse, pump's VREST pin 60 mV low (common mode reads high: up short, down long)
*   s1 coarse, 60 mV high (up long, down short)       s2 coarse, loop free
*   s3-s5 fine, the same                               s6 fine, decisions 0.75 ns late
* Latch drive: reset low; 60 ps after CLKL both rise to 0.5 V; at tdec the winner goes to
* VDD and the loser back to 0; both fall at the CLKL fall.
* Then CLKL stops high for 300 ns and low for 300 ns (CAL still high).
.param t0 = 100n
.param tstop = {t0 + 140*2n}
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
vpr pr 0 pwl(0 0 10n 0 10.03n {vdd} 90n {vdd} 90.03n 0)
vcal cal 0 pwl(0 0 99n 0 99.03n {vdd})
vgear gear 0 pwl(0 0 98n 0 98.03n {vdd} {t0+60*2n-0.5n} {vdd} {t0+60*2n-0.47n} 0)
iib vdd ibias pwl(0 0 10n 0 10.03n 10u)
vck ck 0 pulse(0 {vdd} {t0} 30p 30p 0.97n 2n)
bclk clkl 0 v = (time < {tstop}) ? v(ck) : ((time < {tstop+300n}) ? {vdd} : 0)
* cycle, phase, decision, decision time
bk kk 0 v = floor(max(time - {t0}, 0)/2n)
bph ph 0 v = max(time - {t0}, 0) - 2n*v(kk)
bdd dd 0 v = ((v(kk) - 20*floor(v(kk)/20)) < 10) ? 1 : 0
btd td 0 v = (v(kk) >= 120) ? 0.75n : 0.25n
bpl pl 0 v = 0.5*min(max((v(ph) - 60p)/50p, 0), 1)
bgo go 0 v = min(max((v(ph) - v(td))/50p, 0), 1)
bon on 0 v = ((time < {t0}) || (time > {tstop})) ? 0 : min(max((1.02n - v(ph))/30p, 0), 1)
bsp sp 0 v = v(on)*(v(dd) > 0.5 ? v(pl) + ({vdd} - v(pl))*v(go) : v(pl)*(1 - v(go)))
bsn sn 0 v = v(on)*(v(dd) > 0.5 ? v(pl)*(1 - v(go)) : v(pl) + ({vdd} - v(pl))*v(go))
* pump's VREST pin: offset by segment
bvr vrp 0 v = v(vrest) + ((v(kk) >= 0 && v(kk) < 20) || (v(kk) >= 60 && v(kk) < 80) ? -0.06 : 0) + ((v(kk) >= 20 && v(kk) < 40) || (v(kk) >= 80 && v(kk) < 100) ? 0.06 : 0)
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xh vdd 0 w1 w2 vlo vrest vlor pr pd cal papcal_wellhold
xp vdd 0 sp sn clkl cal gear pd vbn vrp w1 w2 vlo papcal_pump
cw1 w1 vdd 0.3p
cw2 w2 vdd 0.3p
* VBN load of the preamp tail (15 units)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=15
.tran 5p {tstop+600n}
.save v(w1) v(w2) v(vrest) v(vlo) v(clkl) v(sp) v(sn) v(xp.gu1) v(xp.gd1) v(xp.gu2) v(xp.gd2) v(xp.cmh) v(xp.xa) v(xp.xb) v(xp.su1) v(xp.vbu) v(xp.vbd)
.control
run
* helper: sample both wells at the start of each segment boundary
meas tran w1_0 find v(w1) at=99.9n
meas tran w2_0 find v(w2) at=99.9n
meas tran w1_10 find v(w1) at=119.9n
meas tran w2_10 find v(w2) at=119.9n
meas tran w1_20 find v(w1) at=139.9n
meas tran w2_20 find v(w2) at=139.9n
meas tran w1_30 find v(w1) at=159.9n
meas tran w2_30 find v(w2) at=159.9n
meas tran w1_40 find v(w1) at=179.9n
meas tran w2_40 find v(w2) at=179.9n
meas tran w1_60 find v(w1) at=219.9n
meas tran w2_60 find v(w2) at=219.9n
meas tran w1_70 find v(w1) at=239.9n
meas tran w2_70 find v(w2) at=239.9n
meas tran w1_80 find v(w1) at=259.9n
meas tran w2_80 find v(w2) at=259.9n
meas tran w1_90 find v(w1) at=279.9n
meas tran w2_90 find v(w2) at=279.9n
meas tran w1_100 find v(w1) at=299.9n
meas tran w2_100 find v(w2) at=299.9n
meas tran w1_120 find v(w1) at=339.9n
meas tran w2_120 find v(w2) at=339.9n
meas tran w1_140 find v(w1) at=379.9n
meas tran w2_140 find v(w2) at=379.9n
meas tran vr_40 find v(vrest) at=179.9n
meas tran vr_60 find v(vrest) at=219.9n
meas tran vr_100 find v(vrest) at=299.9n
meas tran vr_120 find v(vrest) at=339.9n
meas tran w1_h0 find v(w1) at=381n
meas tran w2_h0 find v(w2) at=381n
meas tran w1_h1 find v(w1) at=679n
meas tran w2_h1 find v(w2) at=679n
meas tran w1_l0 find v(w1) at=681n
meas tran w2_l0 find v(w2) at=681n
meas tran w1_l1 find v(w1) at=979n
meas tran w2_l1 find v(w2) at=979n
* coarse, s0 (up short, down long) and s1 (up long, down short), mV a decision
let c_dl = ((w1_0 - w1_10) + (w2_10 - w2_20))*100/2
let c_us = ((w2_10 - w2_0) + (w1_20 - w1_10))*100/2
let c_ds = ((w1_20 - w1_30) + (w2_30 - w2_40))*100/2
let c_ul = ((w2_30 - w2_20) + (w1_40 - w1_30))*100/2
let f_dl = ((w1_60 - w1_70) + (w2_70 - w2_80))*100/2
let f_us = ((w2_70 - w2_60) + (w1_80 - w1_70))*100/2
let f_ds = ((w1_80 - w1_90) + (w2_90 - w2_100))*100/2
let f_ul = ((w2_90 - w2_80) + (w1_100 - w1_90))*100/2
let coarse_step_mv = (c_dl + c_us + c_ds + c_ul)/4
let fine_step_mv = (f_dl + f_us + f_ds + f_ul)/4
let coarse_updown_pct = 100*(c_ul - c_dl)/((c_ul + c_dl)/2)
let fine_updown_pct = 100*(f_ul - f_dl)/((f_ul + f_dl)/2)
let coarse_short_long = (c_us + c_ds)/(c_ul + c_dl)
let coarse_over_fine = coarse_step_mv/fine_step_mv
* common mode, loop free (s2 coarse, s5 fine): drift a cycle and level at the end
let cm_c0 = (w1_40 + w2_40)/2 - vr_40
let cm_c1 = (w1_60 + w2_60)/2 - vr_60
let cm_f0 = (w1_100 + w2_100)/2 - vr_100
let cm_f1 = (w1_120 + w2_120)/2 - vr_120
let cm_coarse_drift_mv = (cm_c1 - cm_c0)*1000/20
let cm_fine_drift_mv = (cm_f1 - cm_f0)*1000/20
let cm_end_coarse_mv = cm_c1*1000
let cm_end_fine_mv = cm_f1*1000
let late_move_w1_mv = (w1_140 - w1_120)*1000
let late_move_w2_mv = (w2_140 - w2_120)*1000
let stop_high_w1_mv = (w1_h1 - w1_h0)*1000
let stop_high_w2_mv = (w2_h1 - w2_h0)*1000
let stop_low_w1_mv = (w1_l1 - w1_l0)*1000
let stop_low_w2_mv = (w2_l1 - w2_l0)*1000
echo "coarse_step_mv = $&coarse_step_mv"
echo "fine_step_mv = $&fine_step_mv"
echo "coarse_up_long_mv = $&c_ul"
echo "coarse_dn_long_mv = $&c_dl"
echo "coarse_up_short_mv = $&c_us"
echo "coarse_dn_short_mv = $&c_ds"
echo "fine_up_long_mv = $&f_ul"
echo "fine_dn_long_mv = $&f_dl"
echo "fine_up_short_mv = $&f_us"
echo "fine_dn_short_mv = $&f_ds"
echo "coarse_updown_pct = $&coarse_updown_pct"
echo "fine_updown_pct = $&fine_updown_pct"
echo "coarse_short_long = $&coarse_short_long"
echo "coarse_over_fine = $&coarse_over_fine"
echo "cm_coarse_drift_mv = $&cm_coarse_drift_mv"
echo "cm_fine_drift_mv = $&cm_fine_drift_mv"
echo "cm_end_coarse_mv = $&cm_end_coarse_mv"
echo "cm_end_fine_mv = $&cm_end_fine_mv"
echo "late_move_w1_mv = $&late_move_w1_mv"
echo "late_move_w2_mv = $&late_move_w2_mv"
echo "stop_high_w1_mv = $&stop_high_w1_mv"
echo "stop_high_w2_mv = $&stop_high_w2_mv"
echo "stop_low_w1_mv = $&stop_low_w1_mv"
echo "stop_low_w2_mv = $&stop_low_w2_mv"
.endc
.end
