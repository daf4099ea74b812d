papcal_seq on the kit's transistor cells: wake, idle, one refresh, power-down
* The synthesised sequencer (cells/papcal_seq.sp) at transistor level.  CLK 500 MHz, 30 ps
* edges, rising at 1 ns + k*2 ns; DEC toggles 0.4 ns after every rise (a converging loop);
* RST_N released at 5 ns, PD falls at 20 ns (the wake's edge 1 is the rise at 21 ns);
* CAL_REQ pulse at 659.5 ns (a refresh while READY); PD rises again at 810 ns.
* Figures:
*   t_ready_ns  PD fall to READY rise (202 cycles: about 404 ns)
*   t_pda_ns    PD fall to PD_A fall (2 cycles: about 4 ns);  t_pd_ns  PD rise to PD_A rise
*   t_preset_ns PRESET high (40 cycles, 80 ns);  t_coarse_ns  GEAR high (112 cycles, 224 ns)
*   t_refresh_ns CAL_REQ rise to READY's return (3 + 64 cycles: about 134 ns)
*   p_idle_uw   supply power while READY, no request (430-650 ns), CLKL into its 20 fF
*   p_wake_uw   supply power during the coarse phase (for reference)
*   ierr        0 when every timing above is within one cycle of its count, CLKL is low
*               while PD_A, CLKL lost no pulse from the release to the refresh's end,
*               and CAL_ERR stayed low

Vdd vdd 0 {vdd}
Vclk CLK 0 PULSE(0 {vdd} 0.985n 30p 30p 0.97n 2n)
Vdec DEC 0 PULSE(0 {vdd} 1.385n 30p 30p 1.97n 4n)
Vrst RST_N 0 PWL(0 0 5n 0 5.03n {vdd})
Vpd PD 0 PWL(0 {vdd} 19.985n {vdd} 20.015n 0 809.985n 0 810.015n {vdd})
Vreq CAL_REQ 0 PWL(0 0 659.485n 0 659.515n {vdd} 669.485n {vdd} 669.515n 0)

Xs CLK PD RST_N CAL_REQ DEC PD_A CLKL PRESET CAL GEAR READY CAL_ERR vdd 0 papcal_seq

* loads: CLKL drives the StrongARM's clock devices (estimate), the rest a few gates each
CclkL CLKL 0 20f
Cpda PD_A 0 5f
Cpre PRESET 0 5f
Ccal CAL 0 5f
Cgear GEAR 0 5f
Crdy READY 0 5f
Cerr CAL_ERR 0 5f

.control
save v(CLK) v(PD) v(CAL_REQ) v(PD_A) v(CLKL) v(PRESET) v(GEAR) v(READY) v(CAL_ERR) i(Vdd)
tran 5p 830n
let vh = vdd/2
let ierr = 0

* each measure starts at a value it cannot take, so a failed one shows
let t_pda = -1
let t_pre_r = -1
let t_pre_f = -1
let t_gear_r = -1
let t_gear_f = -1
let t_rdy = -1
let t_rdy_f = -1
let t_rdy2 = -1
let t_pd_a = -1
let t_clkl1 = -1
let t_clkl_n = -1
meas tran t_pda    when v(PD_A)=vh fall=1
meas tran t_pre_r  when v(PRESET)=vh rise=1
meas tran t_pre_f  when v(PRESET)=vh fall=1
meas tran t_gear_r when v(GEAR)=vh rise=1
meas tran t_gear_f when v(GEAR)=vh fall=1
meas tran t_rdy    when v(READY)=vh rise=1
meas tran t_rdy_f  when v(READY)=vh fall=1
meas tran t_rdy2   when v(READY)=vh rise=2
meas tran t_pd_a   when v(PD_A)=vh rise=1 from=800n
meas tran t_clkl1  when v(CLKL)=vh rise=1
* CLKL's 380th pulse: with none lost it comes with the CLK rise at 25 ns + 379 * 2 ns
meas tran t_clkl_n when v(CLKL)=vh rise=380
meas tran clkl_pd  max v(CLKL) from=0 to=22.9n
meas tran clkl_pd2 max v(CLKL) from=811n to=830n
meas tran err_max  max v(CAL_ERR) from=10n to=830n
meas tran i_idle   avg i(Vdd) from=430n to=650n
meas tran i_wake   avg i(Vdd) from=110n to=320n

let t_ready_ns   = (t_rdy - 20n) * 1e9
let t_pda_ns     = (t_pda - 20n) * 1e9
let t_pd_ns      = (t_pd_a - 810n) * 1e9
let t_preset_ns  = (t_pre_f - t_pre_r) * 1e9
let t_coarse_ns  = (t_gear_f - t_gear_r) * 1e9
let t_refresh_ns = (t_rdy2 - 659.5n) * 1e9
let p_idle_uw    = -i_idle * vdd * 1e6
let p_wake_uw    = -i_wake * vdd * 1e6

if t_rdy < 0 or t_pda < 0 or t_pre_f < 0 or t_gear_f < 0 or t_rdy2 < 0 or t_pd_a < 0
  let ierr = 1
end
if abs(t_ready_ns - 404) > 2 or abs(t_preset_ns - 80) > 2 or abs(t_coarse_ns - 224) > 2
  let ierr = 1
end
if abs(t_pda_ns - 4) > 2 or abs(t_refresh_ns - 134) > 2 or t_pd_ns > 1
  let ierr = 1
end
if t_rdy_f < 660n or t_rdy_f > 670n
  let ierr = 1
end
if t_clkl1 < 24n or t_clkl1 > 26n or abs(t_clkl_n - 783n) > 0.5n
  let ierr = 1
end
if clkl_pd > 0.1 * vdd or clkl_pd2 > 0.1 * vdd or err_max > 0.1 * vdd
  let ierr = 1
end

echo "t_ready_ns = $&t_ready_ns"
echo "t_pda_ns = $&t_pda_ns"
echo "t_pd_ns = $&t_pd_ns"
echo "t_preset_ns = $&t_preset_ns"
echo "t_coarse_ns = $&t_coarse_ns"
echo "t_refresh_ns = $&t_refresh_ns"
echo "p_idle_uw = $&p_idle_uw"
echo "p_wake_uw = $&p_wake_uw"
echo "ierr = $&ierr"
.endc
.end
