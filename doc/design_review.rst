.. ---------------------------------------------------------------------------------------------
.. design_review.rst: review findings and the tests covering them
.. ---------------------------------------------------------------------------------------------

papcal: design review findings
==============================

1. Sources
----------

R1-R9 are the first round of the plan's design review, R10-R14 its second round (the plan's
design review, both tables). C1 and C2 are the project's own round on the plan and the
specification, by reading. Figures marked CI come from ``signoff run signoff/papcal.toml`` in
the clean-clone run named in the README's results; ``sim`` marks a single ``signoff sim`` run.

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
     - PRESET follower in papcal_wellhold
     - wake: preset_w1_mv, preset_w2_mv (rows preset_w1, preset_w2, at most 5 mV)
     - 3.88 / 9.75 / 4.52 mV at tt / ss / ff, CI
     - ss misses: the bias settles after PRESET at ss (doc/notes/bias-settling.md); pending
   * - R2
     - the CAL short shorts nothing; the lane's differential is calibrated into the wells
     - serious
     - series switches and CAL join in papcal_preamp
     - cal_pins: a refresh with +-50 mV PRBS7 on the pins, one with a static 10 mV (rows
       pins_prbs, pins_static, at most 0.2 mV, tt)
     - 0.011 mV (PRBS7, whose 72 bits average -9.7 mV) and 0.088 mV (static) at tt, CI
     - met at tt
   * - R3
     - limit cycle larger than the agreement limit
     - serious
     - two gears in papcal_seq and papcal_pump
     - wake prints dw_pp_mv, W1 - W2 peak to peak over the 16 fine cycles before READY
     - 2.02 / 5.65 / 3.41 mV of W1 - W2 at tt / ss / ff, CI (about 0.14-0.4 mV at the input)
     - printed, no bound; the agreement row comes with the model (pending ``model``)
   * - R4
     - the wells' common mode walks
     - serious
     - common-mode loop in papcal_pump
     - wake: row well_cm at READY; refresh10: a wake and ten refreshes, row well_cm_refresh
       (largest of the eleven READYs, at most 20 mV, tt)
     - at READY 65.5 / 10.7 / 18.5 mV at tt / ss / ff; over ten refreshes 270.1 mV at tt, growing each refresh, CI
     - tt misses both rows: both wells fall in the fine gear (doc/notes/pump-cm-fine-gear.md); pending
   * - R5
     - power-down waits for a clock that may be stopped
     - serious
     - PD asserts PD_A asynchronously in papcal_seq
     - pd (CLK stopped before PD), pd_run (CLK running): rows pd_current, pd_clock_running
     - 0.109 uA (CLK stopped), 0.110 uA (CLK running), tt 85 C, CI
     - met
   * - R6
     - READY was only a timer
     - serious
     - one packet a clock edge; convergence check and sticky CAL_ERR in papcal_seq
     - tests/seq (CAL_ERR cases on the RTL and the gates); calerr: +100 mV bench offset, CLK
       stopped high and low for 100 ns in the coarse phase (rows cal_err_beyond,
       clk_stop_high, clk_stop_low, every corner)
     - tests/seq 243 checks each on the RTL and the gates, 0 failed; CAL_ERR 1 at tt, ss and ff; wells moved 0.46 / 0.24 / 0.60 mV (CLK high) and 0.20 / 0.18 / 0.26 mV (CLK low) at tt / ss / ff, CI
     - met; +60 mV gave CAL_ERR 0 at ff (the low well passes VLO there), so the bench uses +100 mV
   * - R7
     - hold-leakage budget too low
     - serious
     - even-finger loads, source inside; hold caps 4.5 pF
     - drift (a slicer with a well near VLO and one with no offset, ff); rows drift,
       drift_well_near_vlo
     - drift 1.92 mV, low well 53.0 mV below VLO, no-offset drift 0.08 mV, ff, CI
     - misses: soft floor of the down pump (doc/notes/drift-well-below-vlo.md); pending
   * - R8
     - Pelgrom per device, not per pair
     - moderate
     - input pair W*L = 5 um^2 a device
     - noise prints cin_ff (row cin, at most 80 fF); offset_raw rows
     - cin 43.6 / 44.4 / 43.9 fF at tt / ss / ff; raw sigma 6.29 mV at ff, none at ss (two seeds do not settle), CI
     - cin met; goal at ss pending
   * - R9
     - the offset servo could not reach a 3 sigma die
     - serious
     - two-rate servo, benches/servo.inc
     - scripts/servo.tcl fails a record at its rail; tests/tcl/servo.test with clipped records
     - `tclsh tests/all.tcl`: 71 passed, 0 failed, CI
     - met
   * - R10
     - hold leakage budgeted at the bottom of the well range only
     - serious
     - switches on the wells stacked or held at Vsg < 0
     - blk_leak swept over the well range at ff; drift printing each well's change
     - not built
     - pending ``R10``
   * - R11
     - the packet fires on the latch's common-mode plateau
     - serious
     - completion read as a difference with skewed thresholds
     - pump block bench with SP = SN at 0.45-0.6 V (row completion)
     - not built
     - pending ``R11``
   * - R12
     - the power bench with the sequencer on transistor cells runs past CI's time
     - moderate
     - the transistor-cell part starts in READY
     - power with the sequencer's current
     - not built
     - pending ``R12`` and ``seq-idle-power``
   * - R13
     - the pump's discharge uses up VLO's +-25 mV
     - moderate
     - VLO budgeted with the pump running
     - blk_hold: VLO with the pump running, tt, ss, ff
     - not built
     - pending ``R13``
   * - R14
     - rows the plan calls locked were not in the lock
     - moderate
     - the lock holds errors_tt, errors, stability, seq_bench and the flow's rows
     - signoff's lock comparison
     - ``signoff lock``: LOCK PASS; errors and errors_tt are the locked rows now
     - met; stability and flow_* pending
   * - C1
     - the wake bench had no offset to remove: a loop too slow for the range still reports a
       quick wake
     - serious
     - a bench offset inside the input short (XM1 delvto, by alter)
     - wake (+15 mV) and wake_neg (-15 mV): rows residual, residual_neg (at most 1 mV),
       cal_err_wake, cal_err_wake_neg, wake, wake_neg
     - residual 0.029 / 2.53 / 0.067 mV (+15 mV) and 0.038 / 1.73 / -0.038 mV (-15 mV) at tt / ss / ff; CAL_ERR 0; READY at 402.5 ns, CI
     - ss misses both residual rows; pending
   * - C2
     - CAL_REQ was neither a level nor an edge
     - moderate
     - a synchronised rising edge while READY starts one refresh; a held level starts nothing
     - tests/seq: a request held past READY, a second after CAL_REQ fell, on the RTL and the
       gates (row seq_bench)
     - seq_bench failures = 0, CI
     - met
