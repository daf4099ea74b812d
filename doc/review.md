# papcal: the design review's findings and what shows each is gone

The findings R1-R9 of the plan's review (design review of the plan, findings table). Each row names
the bench or test that shows the fault is gone and its figure from a named run; where the figure
misses, the row says so and the item is in signoff/pending. Figures marked CI are from `signoff run
signoff/papcal.toml` run by `.ci/run` in a clean clone of commit d8c00d2 (2026-12-23); `sim B C` is
`signoff sim signoff/papcal.toml B --corner C` on the same day, at the commit named.

| id | finding | bench or test | figure, run | status |
|---|---|---|---|---|
| R1 | PRESET cannot reach VREST | PRESET follower in papcal_wellhold; wake: preset_w1_mv, preset_w2_mv (rows preset_w1/_w2, at most 5 mV) | 3.9 / 9.7 / 4.5 mV at tt / ss / ff, CI | ss misses: the bias settles in 92 ns at ss, after PRESET's 80 (doc/notes/bias-settling.md); pending |
| R2 | the CAL short shorts nothing | series switches and CAL join in cells/papcal_preamp.sp; the bench with +-50 mV PRBS and a static 10 mV on the pins during CAL | not built | pending: `R2-bench` |
| R3 | limit cycle larger than the agreement limit | two gears in papcal_seq and papcal_pump; wake prints dw_pp_mv (W1 - W2 over the last 16 fine cycles) | 2.7 / 1.5 / 3.0 mV of W1 - W2 at tt / ss / ff (about 0.3 mV at the input), CI | printed, no bound yet; the fine step is coarse/5.5, not /8 (doc/notes/pump-fine-kick.md) |
| R4 | the wells' common mode walks | CM loop in papcal_pump; wake row well_cm (at READY, at most 20 mV); the wake + 10 refreshes bench | 61.9 / 10.6 / 25.7 mV at tt / ss / ff, CI; the 10-refresh bench is not built | tt, ff miss; pending, and `R4-bench` |
| R5 | power-down waits for a stopped clock | pd (CLK stopped before PD), pd_run (CLK running): rows pd_current, pd_clock_running | 0.109 uA (CLK stopped), 0.110 uA (CLK running), tt 85 C, CI | met |
| R6 | READY was only a timer | sequencer bench tests/seq (CAL_ERR after a stuck DEC, convergence in the extension, CAL_ERR cleared by RST_N); blk_pump: charge with the clock stopped high/low | seq_bench failures = 0 (`bash tests/seq/run.sh`); transistor bench with an offset beyond the range not built | pending: `R6-bench` |
| R7 | hold-leakage budget too low | blk_leak (each well's leakage at ff); drift (one slicer's well near VLO, one with no offset) | drift 1.91 mV at ff, CI; the offset slicer's low well ends 53 mV below VLO (w_lo_mv, CI); blk_leak at ff: pump off-leakage 173 pA at VDD - 0.425 V (pump-off-leakage.md) | misses; pending |
| R8 | Pelgrom per device | input pair W*L = 5 um^2 a device; noise bench prints cin_ff (row cin, at most 80 fF) | 43.6 / 44.4 / 43.9 fF at tt / ss / ff, CI | met |
| R9 | servo could not reach a 3 sigma die | two-rate servo (benches/servo.inc); scripts/servo.tcl fails a record at its rail; tests/tcl/servo.test with records clipped at +rail and -rail | `tclsh tests/all.tcl`: 62 passed, 0 failed | met |
