# papcal: the design review's findings and what shows each is gone

The findings R1-R9 of the plan's review (design review of the plan, findings table). Each row names
the bench or test that shows the fault is gone and its figure from a named run; where the figure
misses, the row says so and the item is in signoff/pending. Runs named `sim BENCH C` are
`signoff sim signoff/papcal.toml BENCH --corner C` on 2026-12-23 at the commit that adds this file.

| id | finding | bench or test | figure, run | status |
|---|---|---|---|---|
| R1 | PRESET cannot reach VREST | wake: preset_w1_mv, preset_w2_mv (rows preset_w1/_w2, at most 5 mV) | see below | see below |
| R2 | the CAL short shorts nothing | series switches and CAL join in cells/papcal_preamp.sp; the bench with +-50 mV PRBS and a static 10 mV on the pins during CAL | not built | pending: `R2-bench` |
| R3 | limit cycle larger than the agreement limit | two gears in papcal_seq and papcal_pump; wake prints dw_pp_mv (W1 - W2 over the last 16 fine cycles) | see below | printed, no bound yet |
| R4 | the wells' common mode walks | CM loop in papcal_pump; wake row well_cm (at READY, at most 20 mV); the wake + 10 refreshes bench | see below; 10-refresh bench not built | pending: `R4-bench` |
| R5 | power-down waits for a stopped clock | pd (CLK stopped before PD), pd_run (CLK running): rows pd_current, pd_clock_running | pd: 0.113 uA, `sim pd tt --at temp=85` | met (pd); pd_run see below |
| R6 | READY was only a timer | sequencer bench tests/seq (CAL_ERR after a stuck DEC, convergence in the extension, CAL_ERR cleared by RST_N); blk_pump: charge with the clock stopped high/low | seq_bench failures = 0 (`bash tests/seq/run.sh`); transistor bench with an offset beyond the range not built | pending: `R6-bench` |
| R7 | hold-leakage budget too low | blk_leak (each well's leakage at ff); drift (one slicer's well near VLO, one with no offset) | see below | see below |
| R8 | Pelgrom per device | input pair W*L = 5 um^2 a device; noise bench prints cin_ff (row cin, at most 80 fF) | 43.6 / 44.4 / 43.9 fF at tt / ss / ff, `sim noise C` | met |
| R9 | servo could not reach a 3 sigma die | two-rate servo (benches/servo.inc); scripts/servo.tcl fails a record at its rail; tests/tcl/servo.test with records clipped at +rail and -rail | `tclsh tests/all.tcl`: 62 passed, 0 failed | met |
