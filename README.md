# papcal

papcal is one of the two half-rate data slicers of a 1 Gb/s SerDes receive lane: a hard macro on
IHP SG13G2 (sg13_lv MOS, 1.08-1.32 V, -20 to 85 C). A preamplifier, whose diode PMOS loads sit each
in its own n-well, drives a StrongARM latch and an SR latch at 500 MHz. At every wake-up a loop
(the latch's decision, charge pumps, the two wells held on cap_cmim) moves the wells apart until
the input offset is gone; then the wells hold, and the lane re-runs a short refresh at least every
100 us (analog adaptive body bias, after "An Analog On-Chip Adaptive Body Bias Calibration for
Reducing Mismatches in Transistor Pairs", section 4.1, with the slicer's own latch as comparator).

This is a first cut: every block is transistors on the kit and the whole slicer wakes, calibrates
and slices at the typical corner; several rows are not met yet and stand in `signoff/pending`.

```
 INP ─[S]─┐           papcal_core                             papcal_srlatch
 INN ─[S]─┤ CAL: gates joined ┌──────────────┐ OUTP/OUTN ┌───────────┐ SP/SN ┌──────┐── DOUT, DOUTB
          │ at the pins' CM   │ papcal_preamp├──────────►│ strongarm ├──────►│  SR  │
          └──────────────────►└──▲────────▲──┘           └─────▲─────┘       └──┬───┘
                              W1 │     W2 │  (n-wells of the loads)  CLKL      │ decision, one
         ┌───────────────────────┴────────┴─┐     ┌─────────────────────────┐  │ packet a cycle
         │ papcal_wellhold: cap_cmim to VDD, │◄────┤ papcal_pump: shared     │◄─┘ (only while CAL)
         │ VLO clamp, PRESET follower        │ VLO │ tail, GEAR, CM loop     │
         └────────────────▲──────────────────┘     └───────────▲─────────────┘
 IBIAS ─► papcal_bias: VBN, VREST=VDD-0.2 V, clamp references ──┘ (all off while PD_A)
 CLK, PD, RST_N, CAL_REQ ─► papcal_seq (SystemVerilog on sg13g2_stdcell)
                            ─► PD_A, CLKL (gated latch clock), PRESET, CAL, GEAR, READY, CAL_ERR
```

## Results

A figure that misses its limit is listed in `signoff/pending`.

Figures from `signoff run signoff/papcal.toml` run by `.ci/run` in clean clones of commits
d8c00d2 and 9a7c3f3 on 2026-12-23; where the two differ, 9a7c3f3's is given (schematic; the core is not drawn yet, so nothing is extracted). tt = 1.2 V
27 C, ss = 1.08 V -20 C, ff = 1.32 V 85 C.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay, CLK pin to DOUT, 10 mV (ps) | <= 800 | 639 | 1191 | 451 | ss misses (pending) |
| range, smaller direction (mV) | >= 15 | | 41.0 | 42.7 | met on the schematic |
| uncalibrated offset sigma, 30 seeds (mV) | goal: range / 3 sigma >= 1 | | no figure: 2 seeds' servos do not settle (28 give 8.24, 1.66) | 6.29 (2.26) | ss goal pending, ff met |
| wake, PD low to READY within 1 mV of final (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| drift over 100 us, clock stopped (mV) | <= 1 | | | 1.91 | misses (pending) |
| active power, 500 MHz (mW) | <= 0.8 | 0.252 | | | met (the sequencer's share not in it) |
| power-down current, 85 C, CLK stopped / running (uA) | <= 1 | 0.109 / 0.110 | | | met |
| input noise from .noise (mV rms) | <= 0.6 (stretch) | 0.533 | 0.489 | 0.587 | met |
| calibrated offset sigma, model (mV) | <= 2 | | | | model not built (pending) |
| model against transistors (mV) | <= 0.6 | | | | not built (pending) |
| bit errors, PRBS7 +-10 mV, 127 bits | 0 | 0 | 0 | 0 | met |
| offset left after +15 mV in the short (mV) | <= 1 | 0.04 | 2.44 | 0.06 | ss misses (pending) |
| wells at the end of PRESET vs VREST (mV) | <= 5 | 3.9 | 9.7 | 4.5 | ss misses (pending) |
| wells' common mode at READY vs VREST (mV) | <= 20 | 61.9 | 10.6 | 25.7 | tt, ff miss (pending) |
| input capacitance (fF) | <= 80 | 43.6 | 44.4 | 43.9 | met |
| sequencer bench failures (RTL and gates) | 0 | 0 | | | met |



Two planted faults, patches that signoff applies to a copy (tests/faults/): the pump's decision
inputs swapped (caught by errors_tt) and the ladder left on in power-down (caught by pd_current);
both were caught in the run named above (faults: 2 of 2).

## Set-up

    make sim CORNER=tt     # the whole slicer wakes, calibrates and slices PRBS7 at +-10 mV, 500 MHz
    make test              # the Tcl tests, the sequencer's bench and `signoff run` (what CI runs)

`make test` needs `signoff`, the sign-off command of this machine (`signoff help`): it judges
every row of the specification over corners and mismatch. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. Also needed: ngspice 45 with XSPICE and Icarus Verilog's libvvp (d_cosim), Icarus
Verilog, Yosys with read_slang, OpenSTA (`sta`), tclsh with tcllib, and the IHP SG13G2 kit under
`PDK_ROOT`.

Other targets: `make wake CORNER=ss` (PD falls, calibration runs, READY rises, two refreshes);
`make seq-test`, `make seq-netlist`, `make seq-sta` (the sequencer); `make layout`, `make model`
and `make offset-hist` are not built yet.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE (`papcal.sp` is the level above the leaves);
  `cells/papcal_seq.sp` is generated from `rtl/papcal_seq.sv` by `syn/seq_netlist.tcl`.
- `rtl/`, `syn/`, `tests/seq/`: the sequencer, its synthesis and its SystemVerilog bench.
- `benches/`: one plain ngspice deck a row (and block benches `blk_*.sp`); `benches/servo.inc`
  is the offset servo, bench equipment; `benches/cosim/` puts the synthesised sequencer in d_cosim.
- `scripts/`: Tcl measurement scripts, tested by `tests/tcl/` with cases in `tests/cases/`.
- `signoff/`: `papcal.limits.toml` (locked copy), `papcal.toml`, `pending`.
- `doc/review.md`: the design review's findings and their tests; `doc/design_review.rst`: the
  second round's cases; `doc/notes/`: each design failure met, with its cause and fix.
