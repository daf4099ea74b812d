* ----------------------------------------------------------------------------------------------
* seq_gates: papcal_seq on the kit's transistor cells
* ----------------------------------------------------------------------------------------------
* Wake, idle, power-down; not a sign-off bench (about 15 minutes at tt).
* CLKL here is CLK AND CLKEN in a behavioural gate, as the latch block makes it.
* ierr: 0 when the timeline, PD_A and the CLKL pulse count are as the RTL bench has them.

.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vclk CLK 0 PULSE(0 {vdd} 0.985n 30p 30p 0.97n 2n)
Vdec DEC 0 PULSE(0 {vdd} 1.385n 30p 30p 1.97n 4n)
Vrst RST_N 0 PWL(0 0 3n 0 3.03n {vdd})
Vpd PD 0 PWL(0 {vdd} 9.985n {vdd} 10.015n 0 499.985n 0 500.015n {vdd})
Vreq CAL_REQ 0 0

Xs CLK PD RST_N CAL_REQ DEC PD_A CLKEN PRESET CAL GEAR READY CAL_ERR vdd 0 papcal_seq

* loads: CLKEN drives the latch's clock gate, the rest a few gates each
Cclken CLKEN 0 3f
BCLKL CLKL 0 V = (v(CLK) > {vdd/2} && v(CLKEN) > {vdd/2}) ? {vdd} : 0
Cpda PD_A 0 5f
Cpre PRESET 0 5f
Ccal CAL 0 5f
Cgear GEAR 0 5f
Crdy READY 0 5f
Cerr CAL_ERR 0 5f

.control
save v(PD_A) v(CLKL) v(PRESET) v(GEAR) v(READY) v(CAL_ERR) i(Vdd)
tran 50p 510n
let vh = vsup / 2
let ierr = 0

* each time starts at a value it cannot take, so a failed measure shows
let t_pda = -1
let t_pre_r = -1
let t_pre_f = -1
let t_gear_r = -1
let t_gear_f = -1
let t_rdy = -1
let t_pd_a = -1
let t_clkl1 = -1
let t_clkl_n = -1
meas tran t_pda    when v(PD_A)=vh fall=1
meas tran t_pre_r  when v(PRESET)=vh rise=1
meas tran t_pre_f  when v(PRESET)=vh fall=1
meas tran t_gear_r when v(GEAR)=vh rise=1
meas tran t_gear_f when v(GEAR)=vh fall=1
meas tran t_rdy    when v(READY)=vh rise=1
meas tran t_pd_a   when v(PD_A)=vh rise=1 from=490n
meas tran t_clkl1  when v(CLKL)=vh rise=1
* CLKL's 240th pulse: with none lost it comes 239 cycles after the first
meas tran t_clkl_n when v(CLKL)=vh rise=240
meas tran clkl_pd  max v(CLKL) from=0 to=12.9n
meas tran clkl_pd2 max v(CLKL) from=501n to=510n
meas tran err_max  max v(CAL_ERR) from=5n to=510n
meas tran rdy_min  min v(READY) from=430n to=499n
meas tran i_idle   avg i(Vdd) from=430n to=490n
meas tran i_wake   avg i(Vdd) from=100n to=300n

let t_ready_ns  = (t_rdy - 10n) * 1e9
let t_pda_ns    = (t_pda - 10n) * 1e9
let t_pd_ns     = (t_pd_a - 500n) * 1e9
let t_preset_ns = (t_pre_f - t_pre_r) * 1e9
let t_coarse_ns = (t_gear_f - t_gear_r) * 1e9
let p_idle_uw   = -i_idle * vsup * 1e6
let p_wake_uw   = -i_wake * vsup * 1e6

* PD's release is synchronised: PD_A falls on the 2nd or 3rd edge after PD falls (the 3rd
* when the reset's release misses the 1st edge, as at ss here); the rest counts from PD_A
let t_wake_ns = (t_rdy - t_pda) * 1e9
if t_rdy < 0 or t_pda < 0 or t_pre_f < 0 or t_gear_f < 0 or t_pd_a < 0 or t_clkl1 < 0
  let ierr = 1
end
if t_pda_ns < 2.5 or t_pda_ns > 6 or abs(t_wake_ns - 400) > 1
  let ierr = 1
end
if abs(t_preset_ns - 16) > 1 or abs(t_coarse_ns - 224) > 1 or t_pd_ns > 1.5 or rdy_min < vh
  let ierr = 1
end
if t_clkl1 - t_pda < 1n or t_clkl1 - t_pda > 3n or abs(t_clkl_n - t_clkl1 - 478n) > 0.5n
  let ierr = 1
end
if clkl_pd > 0.1 * vsup or clkl_pd2 > 0.1 * vsup or err_max > 0.1 * vsup
  let ierr = 1
end

echo "t_ready_ns = $&t_ready_ns"
echo "t_pda_ns = $&t_pda_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "t_pd_ns = $&t_pd_ns"
echo "t_preset_ns = $&t_preset_ns"
echo "t_coarse_ns = $&t_coarse_ns"
echo "p_idle_uw = $&p_idle_uw"
echo "p_wake_uw = $&p_wake_uw"
echo "ierr = $&ierr"
.endc
.end
