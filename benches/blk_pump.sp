* blk_pump: papcal_pump with the real papcal_bias and papcal_wellhold (+0.3 pF a well)
* Wake: PD_A falls at 10 ns, PRESET 10-90 ns. CAL from 99 ns. CLKL 500 MHz from 100 ns.
* Cycles 0-39 coarse (GEAR=1): DOUT = 1 for 20 decisions, then 0 for 20; cycles 40-79
* fine (GEAR=0): the same. DOUT is valid tv after each CLKL rise (0.3 ns ff, 0.45 tt,
* 0.6 ss: tv = 0.3 + (1.32 - vdd)*1.25 ns). At 260 ns CLKL stops high for 1 us, at
* 1260 ns it falls and stays low for 1 us (CAL still high): R6, no edge no charge.
.param tv = {0.3n + (1.32-vdd)*1.25n}
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
vpr pr 0 pwl(0 0 10n 0 10.03n {vdd} 90n {vdd} 90.03n 0)
vcal cal 0 pwl(0 0 99n 0 99.03n {vdd})
vgear gear 0 pwl(0 {vdd} 179n {vdd} 179.03n 0)
iib vdd ibias pwl(0 0 10n 0 10.03n 10u)
vck ck 0 pulse(0 {vdd} 100n 30p 30p 0.97n 2n)
bclk clkl 0 v = (time < 260n) ? v(ck) : ((time < 1260n) ? {vdd} : 0)
vdo dout 0 pulse(0 {vdd} {100n+tv} 20p 20p {40n-20p} 80n)
vdb doutb 0 pulse({vdd} 0 {100n+tv} 20p 20p {40n-20p} 80n)
xb vdd 0 ibias pd vbn vrest vlor papcal_bias
xh vdd 0 w1 w2 vlo vrest vlor pr pd papcal_wellhold
xp vdd 0 dout doutb clkl cal gear pd vbn vrest w1 w2 vlo papcal_pump
cw1 w1 vdd 0.3p
cw2 w2 vdd 0.3p
* VBN load of the preamp tail (15 units)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=15
.tran 10p 2270n
.save v(w1) v(w2) v(vrest) v(vlo) v(clkl) v(xp.p) v(dout) v(xp.x)
.control
run
meas tran w1_0 find v(w1) at=99.9n
meas tran w2_0 find v(w2) at=99.9n
meas tran w1_20 find v(w1) at=139.9n
meas tran w2_20 find v(w2) at=139.9n
meas tran w1_40 find v(w1) at=179.9n
meas tran w2_40 find v(w2) at=179.9n
meas tran w1_60 find v(w1) at=219.9n
meas tran w2_60 find v(w2) at=219.9n
meas tran w1_80 find v(w1) at=259.9n
meas tran w2_80 find v(w2) at=259.9n
meas tran w1_h0 find v(w1) at=261n
meas tran w2_h0 find v(w2) at=261n
meas tran w1_h1 find v(w1) at=1259.9n
meas tran w2_h1 find v(w2) at=1259.9n
meas tran w1_l0 find v(w1) at=1261n
meas tran w2_l0 find v(w2) at=1261n
meas tran w1_l1 find v(w1) at=2259.9n
meas tran w2_l1 find v(w2) at=2259.9n
meas tran vrest_v find v(vrest) at=99.9n
meas tran p_start when v(xp.p)=0.6 rise=1 from=100n
meas tran p_end when v(xp.p)=0.6 fall=1 from=100n
* coarse: W1 down, W2 up (cycles 0-19); W1 up, W2 down (20-39)
let c_dn_w1 = (w1_0 - w1_20)*1000/20
let c_up_w2 = (w2_20 - w2_0)*1000/20
let c_up_w1 = (w1_40 - w1_20)*1000/20
let c_dn_w2 = (w2_20 - w2_40)*1000/20
let f_dn_w1 = (w1_40 - w1_60)*1000/20
let f_up_w2 = (w2_60 - w2_40)*1000/20
let f_up_w1 = (w1_80 - w1_60)*1000/20
let f_dn_w2 = (w2_60 - w2_80)*1000/20
let coarse_step_mv = (c_dn_w1 + c_up_w2 + c_up_w1 + c_dn_w2)/4
let fine_step_mv = (f_dn_w1 + f_up_w2 + f_up_w1 + f_dn_w2)/4
let coarse_updown_pct = 100*((c_up_w1 + c_up_w2) - (c_dn_w1 + c_dn_w2))/(2*coarse_step_mv)
let fine_updown_pct = 100*((f_up_w1 + f_up_w2) - (f_dn_w1 + f_dn_w2))/(2*fine_step_mv)
let coarse_over_fine = coarse_step_mv/fine_step_mv
let stop_high_w1_mv = (w1_h1 - w1_h0)*1000
let stop_high_w2_mv = (w2_h1 - w2_h0)*1000
let stop_low_w1_mv = (w1_l1 - w1_l0)*1000
let stop_low_w2_mv = (w2_l1 - w2_l0)*1000
let cm_start_mv = ((w1_0 + w2_0)/2 - vrest_v)*1000
let cm_end_mv = ((w1_80 + w2_80)/2 - vrest_v)*1000
let pulse_start_ns = p_start*1e9 - 100
let pulse_width_ns = (p_end - p_start)*1e9
echo "coarse_step_mv = $&coarse_step_mv"
echo "fine_step_mv = $&fine_step_mv"
echo "c_dn_w1_mv = $&c_dn_w1"
echo "c_up_w2_mv = $&c_up_w2"
echo "c_up_w1_mv = $&c_up_w1"
echo "c_dn_w2_mv = $&c_dn_w2"
echo "f_dn_w1_mv = $&f_dn_w1"
echo "f_up_w2_mv = $&f_up_w2"
echo "f_up_w1_mv = $&f_up_w1"
echo "f_dn_w2_mv = $&f_dn_w2"
echo "coarse_updown_pct = $&coarse_updown_pct"
echo "fine_updown_pct = $&fine_updown_pct"
echo "coarse_over_fine = $&coarse_over_fine"
echo "stop_high_w1_mv = $&stop_high_w1_mv"
echo "stop_high_w2_mv = $&stop_high_w2_mv"
echo "stop_low_w1_mv = $&stop_low_w1_mv"
echo "stop_low_w2_mv = $&stop_low_w2_mv"
echo "cm_start_mv = $&cm_start_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "pulse_start_ns = $&pulse_start_ns"
echo "pulse_width_ns = $&pulse_width_ns"
wrdata wave.txt v(w1) v(w2) v(vlo) v(xp.p) v(xp.x) v(clkl) v(dout)
.endc
.end
