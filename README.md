# papcal: half-rate data slicer with offset calibration

papcal is one of the two half-rate data slicers of a 1 Gb/s SerDes receive lane: a hard macro on
IHP SG13G2 (sg13_lv MOS, 1.08-1.32 V, -20 to 85 C). A preamplifier, whose diode PMOS loads sit each
in its own n-well, drives a StrongARM latch and an SR latch at 500 MHz. At every wake-up a loop
(the latch's decision, charge pumps, the two wells held on cap_cmim) moves the wells apart until
the input offset is gone; then the wells hold, and the lane re-runs a short refresh at least every
100 us (analog adaptive body bias, after "An Analog On-Chip Adaptive Body Bias Calibration for
Reducing Mismatches in Transistor Pairs", section 4.1, with the slicer's own latch as comparator).

Every block is transistors on the kit. The core (preamp and latch) is drawn by a KLayout
script and signed off extracted; the whole slicer runs on the extracted core. Rows not met yet
stand in `signoff/pending`.

The blocks and their signals:

```
 INP, INN ─► papcal_core (drawn): preamp, its loads in wells W1, W2 ─► latch ─► SP, SN
             the latch's own clock gate: CLKL = CLK & CLKEN
 SP, SN ─► papcal_srlatch ─► DOUT, DOUTB
 SP, SN, CLKL ─► papcal_pump (completion read as SP - SN, GEAR, common-mode loop,
                 floor on VLO) ─► W1, W2, one packet a cycle while CAL
 papcal_wellhold: W1, W2 on cap_cmim to VDD, the VLO clamp, the PRESET follower
 IBIAS ─► papcal_bias ─► VBN, VREST = VDD - 0.2 V, VLOR (all off while PD_A)
 CLK, PD, RST_N, CAL_REQ, DOUT ─► papcal_seq ─► PD_A, CLKEN, PRESET, CAL, GEAR, READY, CAL_ERR
```

## 1. Results

Figures from `signoff run signoff/papcal.toml`, run by `.ci/run` in a clean clone of commit
c7f6789 on 2026-12-25 (14:47 to 15:43, 56 minutes; verdict SIGNOFF OPEN, rc 0: every item not met
stands in `signoff/pending`). The core (preamp and latch) is extracted from its drawn layout in
every bench; the other blocks are schematics. tt = 1.2 V 27 C, ss = 1.08 V -20 C, ff = 1.32 V
85 C. Every whole-circuit run of that CI ran to its end, at every corner and seed.

The table below gives each row's figure at each corner. A figure that misses its limit is
listed in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay, CLK pin to DOUT, 10 mV, extracted core (ps) | <= 800 | 348.5 | 465.4 | 306.7 | met |
| range, smaller direction (mV) | >= 15 | | 28.7 | 38.4 | met |
| uncalibrated offset sigma, 30 seeds (mV); range / 3 sigma | goal >= 1 | | 5.25; 1.82 | 5.19; 2.46 | met |
| wake, PD low to READY within 1 mV of final, +15 mV bench offset (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| offset left after +15 mV in the short, after one refresh (mV) | <= 1 | 0.048 | 0.207 | 0.141 | met |
| READY after the wake, -15 mV bench offset (ns); offset left (mV) | <= 500; +-1 | 402.5; 0.106 | 402.5; 0.135 | 402.5; 0.276 | met |
| CAL_ERR after either wake | 0 | 0 | 0 | 0 | met |
| lowest node over a wake and a refresh, 27 nodes (V) | >= -0.1 | -0.066 | -0.066 | -0.061 | met |
| highest node less VDD, the same (V) | <= 0.1 | 0.102 | 0.120 | 0.086 | tt, ss miss (pump nodes, R17) |
| wells at the end of PRESET vs VREST (mV) | <= 5 | 52.8 | 91.0 | 20.6 | misses |
| wells' common mode at READY vs VREST (mV) | <= 20 | 0.74 | 2.97 | 1.02 | met |
| largest common mode over a wake and six refreshes (mV); READYs | <= 20; 7 | 0.59; 7 | | | met |
| calibrated offset, kit mismatch, 6 seeds (mV) | +-1 | -0.069 to 0.275 | | | met |
| offset moved by a refresh with +-50 mV PRBS7 / static 10 mV on the pins (mV) | <= 0.2 | 0.044 / 0.092 | | | met |
| bit errors, PRBS7 at 1 Gb/s, +-10 mV, +15 mV bench offset, 127 samples | 0 | 0 | 0 | 0 | met |
| CAL_ERR, +100 mV bench offset (beyond the range) | 1 | 1 | 1 | 1 | met |
| well moved while CLK stops high / low for 100 ns mid-CAL (mV) | <= 1 | 0.224 / 0.188 | 0.198 / 0.168 | 0.137 / 0.097 | met |
| drift over 100 us, clock stopped, 34 mV bench offset (mV); low well from VLO (mV) | <= 1; <= 10 | | | 0.525; 7.13 | met |
| drift, no bench offset (mV) | <= 1 | | | 0.053 | met |
| hold leakage into a well, VDD-0.425 V to VDD, core on the wells (pA) | <= 200 | | | 734 (at VDD) | misses |
| either well moved by 10 cycles of SP = SN at 0.45-0.60 V (mV); switches on (ns) | <= 0.02; 0 | 0.054; 0 | 0.055; 0 | 0.079; 0 | misses |
| VDD - VLO with 35 uA down packets, average / peak (V) | 0.375-0.425 | 0.383 / 0.380 | 0.383 / 0.380 | 0.370 / 0.366 | ff misses |
| VDD - V(IBIAS), 10 uA in (V) | >= 0.35 | 0.781 | 0.603 | 0.960 | met |
| active power, 500 MHz, sequencer on the kit's cells (mW) | <= 0.8 | 0.304 | | | met |
| power-down current, 85 C, CLK stopped / running (uA) | <= 1 | 0.215 / 0.147 | | | met |
| input noise from .noise (mV rms) | <= 0.6 (stretch) | 0.511 | 0.473 | 0.559 | met |
| input capacitance (fF) | <= 80 | 49.99 | 50.68 | 50.12 | met |
| memory: threshold after a 1 against after a 0 (mV) | +-0.2 | -0.050 | -0.051 | -0.00003 | met |
| phase margin of the four guard followers, six well points (deg) | >= 45 | 62.7 | 64.7 | 60.9 | met |
| sequencer bench failures (RTL and gates) | 0 | 0 | | | met |
| calibrated offset sigma, model (mV); model against transistors (mV) | <= 2; <= 0.6 | | | | not built |
| sequencer through the OpenROAD flow: violations, slack | 0, >= 0 | | | | not built |

The drawn core alone (`signoff run signoff/papcal_core.toml`, same CI run): SIGNOFF PASS: DRC clean, LVS matched, the row clkl_to_out met, the layout fault caught, 811.8 um2 (bounding box).

![papcal_core layout](doc/papcal_core.png)

Planted faults, patches that signoff applies to a copy (tests/faults/): the pump's decision
inputs swapped (must miss errors_tt: at 1 Gb/s with +15 mV in the short, the loop pushes the
offset the wrong way), the ladder left on in power-down (must miss pd_current), and on the
drawn core the well of a load shorted to its tie. In that CI run all three were caught (faults 2 of 2 on the slicer, 1 of 1 on the core).

Servo windows run with a dither of +-0.6 mV on the input while the servo is fine (benches/servo.inc):
without it a servo in alternating decisions rested anywhere in a band about 0.55 mV wide, and
the drift and pins_static readings moved with the step (doc/notes/bench-timestep-too-small.md
sections 9 and 10). The wake's own end state at ff still differs between reltol 1e-3 and the
kit's 1e-4 by about 0.5 mV of offset (`signoff/pending`, reltol-band).

## 2. Bench times

The table below gives each bench's simulated time and its minutes at one corner: alone, from
single `signoff sim` runs in the working tree on 2026-12-25 (one thread a run, up to eight runs
on the eight cores), and in CI, from the clean-clone run named above (up to eight at once).
Whole-circuit decks run at about 11 minutes a simulated microsecond with the step capped at
20 ps (doc/notes/bench-sim-time.md).

| bench | what it runs | simulated | corners | minutes a corner, alone | in CI |
|---|---|---|---|---|---|
| wake | wake, a servo window, one refresh, the final window | 0.97 us | tt ss ff | 11.2 / 10.1 / 11.6 | 11.6 / 10.3 / 12.6 |
| wake_neg | wake, one servo window | 0.63 us | tt ss ff | 7.0 / 5.8 / not run | 8.0 / 6.8 / 8.1 |
| errors | wake, 127 samples of 1 Gb/s PRBS7 | 0.69 us | tt ss ff | 7.4 / 6.4 / 8.1 | 8.5 / 7.2 / 9.1 |
| cal_tran | wake, one servo window, 6 seeds | 0.63 us | tt | 6.7 a seed | 7.6-8.0 a seed |
| calerr | wake, 200 ns of stopped clock, extension | 0.77 us | tt ss ff | 7.1 / 6.1 / 7.2 | 7.7 / 6.3 / 8.5 |
| pins | wake, two refreshes with pin signal, three servo windows | 1.32 us | tt | 14.0; 17.2 with the dither | 16.7 |
| refresh | wake and six refreshes | 1.24 us | tt | 14.6 | 17.8 |
| drift, drift_zero | wake, 100 us of stopped clock, two servo windows | 101 us | ff | 15.7, 15.7 | 10.9, 12.2 |
| pd, pd_run | wake, power-down | 0.50 us | tt 85 C | 4.0, 4.0 | 4.4, 4.8 |
| power | the sequencer on the kit's cells from READY, PRBS7 | 82.5 ns | tt | about 6 | 5.5 |
| blk_leak | core, bias, wellhold and pump, seven hold points, each its own run | 7 x 0.2 us | ff | 10.1 | 12.4 |
| completion | bias, wellhold and pump, 120 cycles | 0.34 us | tt ss ff | ss 4.6 | 5.5 / 5.8 / 5.1 |
| memory | core and SR latch, decisions at +-1 mV | 0.64 us | tt ss ff | | 2.8 / 2.7 / 2.9 |
| range | core and SR latch, three servo windows | 1.0 us | ss ff | ff 4.4 | 4.8 / 5.2 |
| offset_raw | core and SR latch, one servo window in 4/1/0.3/0.1 mV steps, 30 seeds | 0.23 us | ss ff | about 0.75 a seed (eight runs at once) | 0.7-0.9 a seed |
| blk_hold, blk_bias, delay, stability, noise, seq_bench | block benches | | | | under 1 each |

CI: 56 minutes on 8 cores for the whole of `.ci/run` (14:47 to 15:43, the CI run named above):
the slicer's spec 47 minutes (324 core-minutes of benches), its planted faults 9 minutes, the
rest under 1. offset_raw's stepped servo took its 60 runs from 113 to 48 core-minutes
(doc/notes/bench-sim-time.md, fourth round). Room for the model issue: its agreement bench
calibrates 18 seeds on the whole circuit (6 at each of tt, ss, ff; 0.63 us each, about 8
minutes a seed in CI) in place of cal_tran's 6 at tt, so 12 more runs, about 95 core-minutes,
about 14 minutes on 8 cores: 56 + 14 = 70 minutes, inside the 75 asked.

## 3. Set-up

    make sim CORNER=tt     # the whole slicer wakes past a +15 mV offset and slices 1 Gb/s PRBS7 at +-10 mV
    make test              # layout, the Tcl tests, the sequencer's bench and both sign-offs (what CI runs)

`make test` needs `signoff`, the sign-off command of this machine (`signoff help`): it judges
every row of the specification over corners and mismatch, on the extracted core. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. Also needed: ngspice 45 with XSPICE and Icarus Verilog's
libvvp (d_cosim), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), KLayout (`klayout`,
and a Python with the klayout module in `PYTHON_EXE`), tclsh with tcllib, and the IHP SG13G2
kit under `PDK_ROOT`.

Other targets: `make layout` (the drawn core into build/papcal_core.gds, then the project's
LU.b and M1.e/M2.e measure); `make wake CORNER=ss` (PD falls, calibration runs, READY rises,
one refresh); `make seq-test`, `make seq-netlist`, `make seq-sta` (the sequencer). `make
model` and `make offset-hist` are not built yet. One bench at one corner:
`signoff sim signoff/papcal.toml BENCH --corner tt` (add `--schematic` for the core's
schematic).

## 4. Layout of the project

- `cells/`: one block a file, hand-written SPICE (`papcal.sp` is the level above the leaves);
  `cells/papcal_seq.sp` is generated from `rtl/papcal_seq.sv` by `syn/seq_netlist.tcl`.
- `layout/`: `papcal_core.py`, the KLayout script of the drawn core (preamp and latch);
  `rules.py`, the project's measure of two kit rules (LU.b, M1.e/M2.e).
- `rtl/`, `syn/`, `tests/seq/`: the sequencer, its synthesis and its SystemVerilog bench.
- `benches/`: one plain ngspice deck a row, block benches `blk_*.sp` and `completion.sp`;
  `benches/servo.inc` is the offset servo, bench equipment; `benches/cosim/` puts the
  synthesised sequencer in d_cosim; `*.inc` decks shared by two benches.
- `scripts/`: Tcl measurement scripts and `pair_offset.tcl` (puts a bench offset on XM1 in a
  schematic or extracted core), tested by `tests/tcl/` with cases in `tests/cases/`.
- `signoff/`: `papcal.limits.toml` (locked copy), `papcal.toml` (the slicer),
  `papcal_core.toml` (the drawn core alone), `crossings.toml` (outside CI), `pending`.
- `tests/faults/`: planted faults, patches that signoff applies to a copy.
- `doc/design_review.rst`: the design reviews' findings and the test of each;
  `doc/notes/`: each design failure met, with its cause and fix; `doc/papcal_core.png`.
