.. ---------------------------------------------------------------------------------------------
.. design_review.rst: review findings and the tests covering them
.. ---------------------------------------------------------------------------------------------

papcal: design review findings
==============================

1. Sources
----------

R1-R9 are the first round of the plan's design review, R10-R14 its second round and R15-R21 its
third (the plan's design review, all three tables). C1 and C2 are the project's own round on the plan and the
specification, by reading; C3-C6 come from the corners-and-core issue's runs and its review; C7 from reading the datasheet; C8 from the CI of 6b22cce; C9 from the CI of dda503f.
Figures marked CI come from the clean-clone CI run of c7f6789 named in the README's results;
``sim`` marks a single ``signoff sim`` run of this round, named by its folder under build/.

2. Findings
-----------

The table gives each finding's failing case, its severity, the fix, the test that covers it, the
test's figure and its status. A figure that misses is a listed miss in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 18 20 18 12

   * - id
     - failing case
     - severity
     - fix
     - test
     - figure
     - status
   * - R1
     - PRESET cannot move the wells to VREST in its window
     - serious
     - PRESET follower in papcal_wellhold; VBN start-up boost in papcal_bias
     - wake: preset_w1_mv, preset_w2_mv (rows preset_w1, preset_w2, at most 5 mV); blk_hold prints the same at block level
     - wake: 52.8 / 91.0 / 20.6 mV at tt / ss / ff with PRESET now 16 ns after a 64 ns settle (R15), CI
     - misses; three attempts in doc/notes/wellhold-preset.md, three more in wake-followers-and-preset-16ns.md; pending
   * - R2
     - the CAL short shorts nothing; the lane's differential is calibrated into the wells
     - serious
     - series switches and CAL join in papcal_preamp
     - cal_pins: a refresh with +-50 mV PRBS7 on the pins, one with a static 10 mV (rows pins_prbs, pins_static, at most 0.2 mV, tt)
     - 0.044 mV (PRBS7), 0.092 mV (static), CI, with the servo's dither; 0.287 mV (static) without it in the CI runs of 1f13e1a and 343d198
     - met
   * - R3
     - limit cycle larger than the agreement limit
     - serious
     - two gears in papcal_seq and papcal_pump
     - wake prints dw_pp_mv, W1 - W2 peak to peak over the 16 fine cycles before READY
     - 3.25 mV of W1 - W2 at tt (build/lead/k_wake_tt), sim
     - printed, no bound; the agreement row comes with the model (pending ``model``)
   * - R4
     - the wells' common mode walks
     - serious
     - common-mode loop in papcal_pump (two pairs, drains crossed)
     - wake: row well_cm at READY; refresh10: row well_cm_refresh over a wake and ten refreshes (at most 20 mV)
     - well_cm 0.74 / 2.97 / 1.02 mV at tt / ss / ff; over a wake and six refreshes 0.59 mV (ten refreshes: 0.80 mV, build/lead/refresh10_tt, sim), CI
     - met
   * - R5
     - power-down waits for a clock that may be stopped
     - serious
     - PD asserts PD_A asynchronously in papcal_seq; every node has a DC path in PD
     - pd (CLK stopped before PD), pd_run (CLK running): rows pd_current, pd_clock_running
     - 0.215 uA (CLK stopped), 0.147 uA (CLK running), tt 85 C, CI
     - met
   * - R6
     - READY was only a timer
     - serious
     - one packet a clock edge, started by a completed decision; convergence check and sticky CAL_ERR in papcal_seq
     - tests/seq (CAL_ERR cases on the RTL and the gates); calerr: +100 mV bench offset, CLK stopped high and low for 100 ns in the coarse phase (rows cal_err_beyond, clk_stop_high, clk_stop_low)
     - tests/seq 243 checks each on the RTL and the gates, 0 failed, CI of e7fa73a; CAL_ERR 1; wells moved at most 0.224 mV (CLK high) and 0.188 mV (CLK low), CI
     - met
   * - R7
     - hold-leakage budget too low
     - serious
     - even-finger loads, source inside; hold caps 4.5 pF
     - drift (one well near VLO) and drift_zero (no bench offset), ff; rows drift, drift_well_near_vlo, drift_zero
     - drift 0.525 mV, low well 7.1 mV from VLO (34 mV bench offset), ff, CI; drift_zero 0.053 mV, ff, CI; before the servo's dither drift read 0.051 mV (20 ps breakpoints, CI of 1f13e1a) and 0.497 mV (10 ps, CI of 343d198)
     - met; the reading no longer moves with the step (dithered servo, doc/notes/bench-timestep-too-small.md sections 9 and 10)
   * - R8
     - Pelgrom per device, not per pair
     - moderate
     - input pair W*L = 5 um^2 a device
     - noise prints cin_ff (row cin, at most 80 fF); offset_raw rows and goals
     - cin 49.97-50.65 fF; raw sigma 5.25 mV (ss), 5.19 mV (ff) on the extracted core; range / 3 sigma 1.82 (ss), 2.46 (ff), CI
     - met
   * - R9
     - the offset servo could not reach a 3 sigma die
     - serious
     - two-rate servo, benches/servo.inc
     - scripts/servo.tcl fails a record at its rail; tests/tcl/servo.test with clipped records
     - `tclsh tests/all.tcl`: 140 passed, 0 failed, CI
     - met
   * - R10
     - hold leakage budgeted at the bottom of the well range only
     - serious
     - switches on the wells stacked or held at Vsg < 0; guards in hold
     - blk_leak: seven points from VDD-0.425 V to VDD at ff (row hold_leak, at most 200 pA); drift prints each well's change
     - 734 pA at VDD and 532 pA at VDD - 0.425 V with the core on the wells (R18), ff, CI
     - misses; pending
   * - R11
     - the packet fires on the latch's common-mode plateau
     - serious
     - completion read as SP - SN (a threshold above the plateau) in papcal_pump
     - completion: SP = SN held at 0.45-0.60 V through CLKL high, coarse and fine (rows completion, completion_packets)
     - no well switch on (0 ns); wells moved 0.054 / 0.055 / 0.079 mV at tt / ss / ff, CI
     - completion_packets met; completion misses; pending
   * - R12
     - the power bench with the sequencer on transistor cells runs past CI's time
     - moderate
     - the transistor-cell part starts in READY (.ic from benches/seq_ready_ic.tcl)
     - power with the sequencer's own current (rows power, power_in_ready)
     - 0.304 mW at tt, the bench in READY throughout, CI
     - met
   * - R13
     - the pump's discharge uses up VLO's +-25 mV
     - moderate
     - the down path ends on VLO through the floor comparators (hard floor)
     - blk_hold: VDD - VLO with 35 uA down packets every cycle (rows vlo_pump, vlo_pump_peak, 0.375-0.425 V)
     - 0.370 V averaged, 0.366 V at the peak at ff (tt and ss inside), CI
     - ff misses; pending
   * - R14
     - rows the plan calls locked were not in the lock
     - moderate
     - the lock holds errors_tt, errors, stability, seq_bench and the flow's rows
     - signoff's lock comparison
     - ``signoff lock``: LOCK PASS (working tree; the clean clone has no lock to compare)
     - met; flow_* pending
   * - R15
     - every wake overstressed the clamp and PRESET followers: VLOR tied to VSS in PD, the followers' sources near VDD (VLOR -0.51 to -0.75 V, 4.2-6.3 mA)
     - serious
     - a wake latch in papcal_wellhold (set by PD_A, cleared by PRESET) holds the clamp's sink, VLO's and the wells' ties until PRESET; the ladder's top switch waits for VBN; PRESET after a 32-cycle bias-settle count in the sequencer; guards' tails unswitched with 54 fF on t, their output stage cut at its source when off (doc/notes/wake-followers-and-preset-16ns.md, guard-tail-node.md)
     - wake: lowest and highest of 27 nodes (followers, wells, guards' and pump's inner nodes) over a wake and a refresh (rows wake_node_low, wake_node_high, every corner); blk_hold prints the same at block level; tests/seq: PRESET exactly 32 cycles after PD_A falls (row seq_bench)
     - lowest -0.066 / -0.066 / -0.061 V, highest 0.102 / 0.120 / 0.086 V over VDD at tt / ss / ff (the pump's switched nodes, R17); peak supply current 4.1 mA at tt (build/lead/k_wake_tt, sim; 5.5 mA at review), CI
     - low met; high misses at tt and ss on the 27 nodes, at every corner on ta, tb (C7); three attempts on the pump's switched nodes, best 0.107 V at ss, not adopted (doc/notes/pump-switched-node-overshoot.md); pending
   * - R16
     - the floor is a sampled comparison with an unbudgeted offset
     - serious
     - the pump issue (a structural floor on VLO)
     - not built in this round
     - 
     - pending (the pump issue)
   * - R17
     - in CAL the pump's switched nodes float between packets
     - serious
     - the pump issue (one shared tail, a dump between packets)
     - completion (row completion, without its reference group subtracted yet); calerr
     - completion 0.054 / 0.079 mV at tt / ff, CI; calerr 0.22 mV at most, CI
     - completion misses; pending (the pump issue)
   * - R18
     - the hold-leakage row left out the preamp's loads
     - serious
     - none in this round: the bench is mended, the circuit not
     - blk_leak with the core, CLK running, seven points at ff, each block's share (row hold_leak; doc/notes/bench-leak-every-device.md)
     - 734 pA at VDD (pump 427, hold 287) and 532 pA at VDD - 0.425 V (the core 523), CI
     - misses; pending
   * - R19
     - the main-function row tested neither the lane's rate nor the calibration
     - serious
     - errors: PRBS7 at 1 Gb/s on the pins, every other bit sampled at its centre, +15 mV inside the input short; a bit read before READY counts wrong (doc/notes/bench-errors-lane-rate.md)
     - errors (rows errors_tt, errors, every corner); the planted fault pump_polarity must miss errors_tt
     - 0 errors at tt, ss and ff, CI; with the fault 89.9 errors and CAL_ERR 1 at tt (build/h_b/err_fault_tt, sim); fault caught in CI
     - met
   * - R20
     - whole-circuit decks stopped with 'timestep too small'
     - serious
     - step capped at 20 ps in every whole-circuit deck, reltol 1e-3 the one loosening, trtol left at 1; the bridges' X band removed; servo windows dithered +-0.6 mV (doc/notes/bench-timestep-too-small.md sections 6 and 10, bench-cosim-x-clock.md)
     - every whole-circuit bench in CI; wake_neg at tt with 10 ps and with the kit's reltol 1e-4
     - 33 of 33 whole-circuit runs to their end in CI (drift_zero at ff had stopped at 399.9 ns with 20 ps breakpoints in the CI run of 1f13e1a); calerr's stop at 168.5 ns mended by a breakpoint-free clock; o1 0.3376 / 0.3038 / 0.3348 mV at 20 ps / 10 ps / the kit's reltol, sim (build/lead/f_wn*); drift deck at ff, before-window 0.052 / 0.501 mV at 10 / 20 ps breakpoints with reltol 1e-3, -0.0516 / -0.0517 mV with the kit's 1e-4, sim (build/lead/ds)
     - stops met; servo windows dithered, so their readings no longer move with the step; the wake's end state at ff still moves about 0.5 mV of offset between reltol 1e-3 and 1e-4 (reltol-band pending)
   * - R21
     - the bias pin left the lane's source no headroom (0.183 V at ss)
     - moderate
     - the pin on the unit diode alone; the cascode bias from its own 0.8 uA branch
     - blk_bias: VDD - V(IBIAS) (row ibias_headroom, at least 0.35 V, every corner)
     - 0.603 / 0.781 / 0.960 V at ss / tt / ff, CI
     - met
   * - C1
     - the wake bench had no offset to remove: a loop too slow for the range still reports a quick wake
     - serious
     - a bench offset inside the input short (XM1 delvto), set on the extracted core by scripts/pair_offset.tcl
     - wake (+15 mV) and wake_neg (-15 mV): rows residual, residual_neg (at most 1 mV), cal_err_wake, cal_err_wake_neg, wake, wake_neg
     - wake READY 402.5 ns at every corner, residual 0.048 / 0.207 / 0.141 mV; wake_neg 0.106 / 0.135 / 0.276 mV; CAL_ERR 0, CI
     - met
   * - C2
     - CAL_REQ was neither a level nor an edge
     - moderate
     - a synchronised rising edge while READY starts one refresh; a held level starts nothing
     - tests/seq: a request held past READY, a second after CAL_REQ fell, on the RTL and the gates (row seq_bench)
     - seq_bench failures = 0, CI
     - met
   * - C3
     - whole-circuit runs stop with 'timestep too small' at a step of delmin / 8
     - serious
     - none found; XSPICE's input limit set out of reach, which only made ngspice name a node (ibias, the first node it tests); pivrel 0.1, klu and cshunt moved stops (doc/notes/bench-timestep-too-small.md)
     - every whole-circuit bench; a stopped run gives no value and fails its rows
     - see R20: no run stops in CI
     - see R20
   * - C4
     - the latch decided too late at ss and the pump did not wait for it (this issue's review)
     - serious
     - double-tail latch with its own clock gate; packets start on a completed decision
     - delay on the extracted core (row delay); blk_latch; memory (rows memory, memory_pre)
     - delay 348.5 / 465.4 / 306.9 ps at tt / ss / ff (was 1191 ps at ss); memory -0.052 mV at ss, CI
     - met
   * - C5
     - the guards never ran: XGP's gate on onb held their output PMOS off in hold
     - serious
     - XGP's gate on ON; guards resized for a well at VDD and compensated (Miller 0.7 pF); the wellhold guards in hold only (doc/notes/guard-enable-inverted.md, guard-phase-margin.md)
     - stability: Middlebrook voltage and current injection at XGA's gate, four loops, six well points (row stability; tests/tcl/loop.test); blk_leak; calerr
     - 62.7 / 64.7 / 60.9 deg at tt / ss / ff, CI
     - met
   * - C6
     - blk_leak read the guards' settling and gear's spiky clocked currents, not the hold leakage
     - moderate
     - each point its own run from an operating point; method trap (doc/notes/wellhold-hold-leakage.md)
     - blk_leak (row hold_leak)
     - superseded by R18
     - see R18
   * - C7
     - datasheet overclaimed: IBIAS left on in power-down; ta, tb, pndb outside the 27 nodes; the delay bench's conditions
     - moderate
     - words in the pin table and sections 4, 6 and 10
     - none (words)
     - 
     - high node missed at every corner; pending
   * - C8
     - the agreement's decks found no operating point at ss (seeds 3, 5, 6): Newton with the bias on, PSP without limiting
     - serious
     - power-up from 0 V: benches/model/raw.sp without an operating point, VDD ramped in benches/slicer.inc; the wake's rshunt removed (doc/notes/bench-operating-point.md)
     - agree at tt, ss, ff (rows model_error, cal_tran, cal_err_agree)
     - 18 of 18 seeds with a value; model against circuit at most 0.379 / 0.363 / 0.511 mV at tt / ss / ff (build/lead/agree_*, sim)
     - met
   * - C9
     - CI passed its 7200 s: each of the model's 90 runs and the agreement's 18 ran the pump bench on its own seed; offset_raw's servo ran 228 ns
     - serious
     - the pump bench once a corner without mismatch (make pump-params), offset_raw's servo in halving steps over 100 ns, the longest single runs' rows first; the drift decks start on VDD (doc/notes/ci-time.md)
     - .ci/run on a clean clone
     - 119 minutes, rc 0 (CI of bea9d8e; 105 in that of 64bf972, where drift_zero stopped); model_error 0.414 / 0.386 / 0.562 mV at tt / ss / ff
     - under 7200 s by one minute on a slow machine; ci-time (60 minutes) pending
