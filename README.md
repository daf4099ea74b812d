# papcal: half-rate data slicer with offset calibration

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

## 1. Results

The table below gives each row's figure at each corner. A figure that misses its limit is listed
in `signoff/pending`.

{RUN}

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
{ROWS}

Two planted faults, patches that signoff applies to a copy (tests/faults/): the pump's decision
inputs swapped (caught by errors_tt) and the ladder left on in power-down (caught by pd_current).
{FAULTS}

## 2. Bench times

The table below gives each bench's simulated time and its time at one corner, from the same run
(signoff's run logs, one thread a run, eight runs at once on eight cores).

| bench | what it runs | simulated | corners | minutes a corner |
|---|---|---|---|---|
{TIMES}

## 3. Set-up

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
and `make offset-hist` are not built yet. One bench at one corner:
`signoff sim signoff/papcal.toml BENCH --corner tt`.

## 4. Layout of the project

- `cells/`: one block a file, hand-written SPICE (`papcal.sp` is the level above the leaves);
  `cells/papcal_seq.sp` is generated from `rtl/papcal_seq.sv` by `syn/seq_netlist.tcl`.
- `rtl/`, `syn/`, `tests/seq/`: the sequencer, its synthesis and its SystemVerilog bench.
- `benches/`: one plain ngspice deck a row (and block benches `blk_*.sp`); `benches/servo.inc`
  is the offset servo, bench equipment; `benches/cosim/` puts the synthesised sequencer in d_cosim;
  `*.inc` decks shared by two benches (wake and wake_neg, drift and drift_zero).
- `scripts/`: Tcl measurement scripts, tested by `tests/tcl/` with cases in `tests/cases/`.
- `signoff/`: `papcal.limits.toml` (locked copy), `papcal.toml`, `pending`.
- `doc/design_review.rst`: the design reviews' findings and the test of each;
  `doc/notes/`: each design failure met, with its cause and fix.
