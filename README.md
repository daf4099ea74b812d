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

Figures from `signoff run signoff/papcal.toml`, run by `.ci/run` in a clean clone of commit
cc03c5d on 2026-12-24 (verdict SIGNOFF OPEN: every failure listed in `signoff/pending`), on the
schematic; the core is not drawn yet, so nothing is extracted. tt = 1.2 V 27 C, ss = 1.08 V -20 C,
ff = 1.32 V 85 C.

The table below gives each row's figure at each corner. A figure that misses its limit is listed
in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay, CLK pin to DOUT, 10 mV (ps) | <= 800 | 639 | 1191 | 451 | ss misses |
| range, smaller direction (mV) | >= 15 | | 41.0 | 42.7 | met |
| uncalibrated offset sigma, 30 seeds (mV); range / 3 sigma | goal >= 1 | | no figure: seeds 16 and 28 do not settle | 6.29; 2.26 | ss goal pending |
| wake, PD low to READY within 1 mV of final, +15 mV bench offset (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| drift over 100 us, clock stopped, one well near VLO (mV) | <= 1 | | | 1.92 | misses |
| drift, no bench offset (mV) | <= 1 | | | 0.08 | met |
| low well's distance below VLO before the drift (mV) | <= 10 | | | 53.0 | misses |
| active power, 500 MHz (mW) | <= 0.8 | 0.252 | | | met, sequencer not in it |
| power-down current, 85 C, CLK stopped / running (uA) | <= 1 | 0.109 / 0.110 | | | met |
| input noise from .noise (mV rms) | <= 0.6 (stretch) | 0.533 | 0.489 | 0.587 | met |
| input capacitance (fF) | <= 80 | 43.6 | 44.4 | 43.9 | met |
| bit errors, PRBS7 +-10 mV, 127 bits | 0 | 0 | 0 | 0 | met |
| sequencer bench failures (RTL and gates) | 0 | 0 | | | met |
| offset left after +15 mV in the short (mV) | <= 1 | 0.029 | 2.53 | 0.067 | ss misses |
| offset left after -15 mV in the short, after the wake (mV) | +-1 | 0.038 | 1.73 | -0.038 | ss misses |
| READY after the wake, -15 mV bench offset (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| CAL_ERR after the wake, +15 / -15 mV | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| wells at the end of PRESET vs VREST (mV) | <= 5 | 3.88 | 9.75 | 4.52 | ss misses |
| wells' common mode at READY vs VREST (mV) | <= 20 | 65.5 | 10.7 | 18.5 | tt misses |
| largest common mode over a wake and ten refreshes (mV) | <= 20 | 270.1 | | | misses |
| offset moved by a refresh with +-50 mV PRBS7 / static 10 mV on the pins (mV) | <= 0.2 | 0.011 / 0.088 | | | met |
| CAL_ERR, +100 mV bench offset (beyond the range) | 1 | 1 | 1 | 1 | met |
| well moved while CLK stops high / low for 100 ns mid-CAL (mV) | <= 1 | 0.46 / 0.20 | 0.24 / 0.18 | 0.60 / 0.26 | met |
| calibrated offset sigma, model (mV) | <= 2 | | | | model not built |
| model against transistors (mV) | <= 0.6 | | | | not built |
| phase margin of the feedback amplifiers (deg) | >= 45 | | | | bench not built |
| sequencer through the OpenROAD flow: violations, slack | 0, >= 0 | | | | not built |

Two planted faults, patches that signoff applies to a copy (tests/faults/): the pump's decision
inputs swapped (caught by errors_tt) and the ladder left on in power-down (caught by pd_current).
Both were caught in the run named above (faults: 2 of 2). The whole of that run took 60 minutes
on 8 cores.

## 2. Bench times

The table below gives each bench's simulated time and its time at one corner, from the same run
(signoff's run logs, one thread a run, eight runs at once on eight cores).

| bench | what it runs | simulated | corners | minutes a corner |
|---|---|---|---|---|
| wake | wake, two refreshes, three servo windows | 1.75 us | tt ss ff | 15.1 / 11.7 / 14.4 |
| wake_neg | wake, one servo window | 0.69 us | tt ss ff | 12.0 / 9.0 / 11.5 |
| errors (and power at tt) | wake, 127 bits of PRBS7 | 0.76 us | tt ss ff | 12.1 / 10.3 / 12.2 |
| refresh10 | wake and ten refreshes | 1.87 us | tt | 17.5 |
| cal_pins, cal_pins_dc | wake, a refresh with pin signal, two servo windows | 1.10 us | tt | 18.2, 17.8 |
| calerr | wake, 200 ns of stopped clock, extension | 0.77 us | tt ss ff | 10.3 / 9.3 / 11.0 |
| drift, drift_zero | wake, 100 us of stopped clock, two servo windows | 101 us | ff | 14.9, 15.2 |
| pd, pd_run | wake, power-down | 0.50 us | tt 85 C | 4.3, 5.6 |
| range | core and SR latch, three servo windows | 1.0 us | ss ff | 2.7 / 3.0 |
| offset_raw | core and SR latch, one servo window, 30 seeds | 0.5 us | ss ff | about 1 a seed |
| delay | clock gate, core and SR latch | 0.11 us | tt ss ff | 0.4 |
| noise | .noise and .ac of the preamp | | tt ss ff | under 0.1 |
| seq_bench | RTL and gates in Icarus | | | under 1 |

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
