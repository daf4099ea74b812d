* ----------------------------------------------------------------------------------------------
* completion: SP = SN on the plateau, no packet
* ----------------------------------------------------------------------------------------------
* Bias, wellhold and pump; 0.3 pF more a well (the preamp's n-wells and junctions).
* PD_A falls at 10 ns, PRESET 10-90 ns, CAL from 99 ns, CLKL from 100 ns.
* Latch drive (R11): 60 ps after CLKL both SP and SN rise together to the plateau and stay
* there until the CLKL fall: no completed decision in any cycle.
* Groups of 10 cycles: coarse 0-5, fine 6-11 (GEAR falls before cycle 60). In each gear: a
* group to settle and a reference group with SP = SN = 0, then plateaus 0.45 / 0.50 / 0.55 /
* 0.60 V.
* Figures: each well's change over group k (w1_mv_gk, w2_mv_gk); completion_mv, the largest
* |change| over the plateau groups; completion_diff_mv, the largest |change of W1 - W2| there;
* packet_ns, the time any of the four well switches is on during the plateau groups.
.param t0 = 100n
.param tstop = {t0 + 120*2n}
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
vpr pr 0 pwl(0 0 10n 0 10.03n {vdd} 90n {vdd} 90.03n 0)
vcal cal 0 pwl(0 0 99n 0 99.03n {vdd})
vgear gear 0 pwl(0 0 98n 0 98.03n {vdd} {t0+60*2n-0.5n} {vdd} {t0+60*2n-0.47n} 0)
iib vdd ibias pwl(0 0 10n 0 10.03n 10u)
cib ibias 0 100f
vck ck 0 pulse(0 {vdd} {t0} 30p 30p 0.97n 2n)
bclk clkl 0 v = (time < {tstop}) ? v(ck) : 0
* cycle, phase, plateau
bk kk 0 v = floor(max(time - {t0}, 0)/2n)
bph ph 0 v = max(time - {t0}, 0) - 2n*v(kk)
bgp gp 0 v = floor((v(kk) - 60*floor(v(kk)/60))/10)
blv lv 0 v = (v(gp) < 1.5) ? 0 : 0.45 + 0.05*(v(gp) - 2)
bpl pl 0 v = v(lv)*min(max((v(ph) - 60p)/50p, 0), 1)
bon on 0 v = ((time < {t0}) || (time > {tstop})) ? 0 : min(max((1.02n - v(ph))/30p, 0), 1)
bsp sp 0 v = v(on)*v(pl)
bsn sn 0 v = v(on)*v(pl)
* well switches on: up gates low, down gates high
bsw sw 0 v = (v(xp.gu1) < {vdd/2} ? 1 : 0) + (v(xp.gu2) < {vdd/2} ? 1 : 0) + (v(xp.gd1) > {vdd/2} ? 1 : 0) + (v(xp.gd2) > {vdd/2} ? 1 : 0)
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xh vdd 0 w1 w2 vlo vrest vlor pr pd cal papcal_wellhold
xp vdd 0 sp sn clkl cal gear pd vbn vrest w1 w2 vlo papcal_pump
cw1 w1 vdd 0.3p
cw2 w2 vdd 0.3p
* VBN load of the preamp tail (15 units)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=15
* PD at the start: the wake latches set. Without this hint the operating point and its transient
* fallback both failed at ss (two latches, each with a PD_A-driven set)
.nodeset v(xp.pnd)={vdd} v(xp.pndb)=0 v(xh.pnd)={vdd} v(xh.pndb)=0
.tran 5p {tstop+2n}
.save v(w1) v(w2) v(sp) v(sn) v(clkl) v(sw)
.control
run
* wells sampled with CLKL low, before each group's first cycle
let t = 99.9n
let k = 0
let worst = 0
let worstd = 0
while k < 12
  meas tran wa1 find v(w1) at=$&t
  meas tran wa2 find v(w2) at=$&t
  let tb = t + 20n
  meas tran wb1 find v(w1) at=$&tb
  meas tran wb2 find v(w2) at=$&tb
  let d1 = (wb1 - wa1)*1e3
  let d2 = (wb2 - wa2)*1e3
  echo "w1_mv_g$&k = $&d1"
  echo "w2_mv_g$&k = $&d2"
  if (k % 6) > 1
    let worst = max(worst, max(abs(d1), abs(d2)))
    let worstd = max(worstd, abs(d1 - d2))
  end
  let t = tb
  let k = k + 1
end
* plateau groups: cycles 20-59 and 80-119 (t0 = 100 ns)
meas tran swc integ v(sw) from=140n to=220n
meas tran swf integ v(sw) from=260n to=340n
let packet_ns = (swc + swf)*1e9
echo "packet_ns = $&packet_ns"
echo "completion_mv = $&worst"
echo "completion_diff_mv = $&worstd"
.endc
.end
