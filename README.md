# papcal: half-rate data slicer with offset calibration

papcal is one of the two half-rate data slicers of a 1 Gb/s SerDes receive lane: a hard macro on
IHP SG13G2 (sg13_lv MOS, 1.08-1.32 V, -20 to 85 C). A preamplifier, whose diode PMOS loads sit each
in its own n-well, drives a StrongARM latch and an SR latch at 500 MHz. At every wake-up a loop
(the latch's decision, charge pumps, the two wells held on cap_cmim) moves the wells apart until
the input offset is gone; then the wells hold, and the lane re-runs a short refresh at least every
100 us (analog adaptive body bias, after "An Analog On-Chip Adaptive Body Bias Calibration for
Reducing Mismatches in Transistor Pairs", section 4.1, with the slicer's own latch as comparator).

Every block is transistors on the kit. The core (preamp and latch) is drawn by a KLayout
script and signed off extracted; the whole slicer runs on the extracted core. Several rows are
not met yet, and several whole-circuit benches stop in ngspice before their end: both stand in
`signoff/pending`.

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
b477b4c on 2026-12-25 (verdict SIGNOFF OPEN: every failure listed in `signoff/pending`; rc 0).
A working-tree run of the same content before it gave the same table. The core (preamp and latch) is extracted from its
drawn layout in every bench; the other blocks are schematics. tt = 1.2 V 27 C, ss = 1.08 V
-20 C, ff = 1.32 V 85 C. "no value" marks a run that stopped with ngspice's 'timestep too small'
(design review C3, doc/notes/bench-timestep-too-small.md).

The table below gives each row's figure at each corner. A figure that misses its limit, and a
row with no value, is listed in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay, CLK pin to DOUT, 10 mV (ps) | <= 800 | 348.5 | 465.4 | 306.9 | met |
| range, smaller direction (mV) | >= 15 | | 28.7 | 38.4 | met |
| uncalibrated offset sigma, 30 seeds (mV); range / 3 sigma | goal >= 1 | | 5.25; 1.82 | 5.19; 2.47 | met |
| wake, PD low to READY within 1 mV of final, +15 mV bench offset (ns) | <= 500 | no value | no value | misses (READY 412.5) | pending |
| offset left after +15 mV in the short (mV) | <= 1 | no value | no value | 0.772 | pending |
| READY after the wake, -15 mV bench offset (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| offset left after -15 mV in the short (mV) | +-1 | -0.490 ... 0.238 over the three corners | | | met |
| calibrated offset, kit mismatch, 6 seeds (mV) | +-1 | seed 4 no value | | | pending |
| drift over 100 us, clock stopped, one well near VLO (mV) | <= 1 | | | 1.29 | misses |
| low well's distance from VLO before the drift (mV) | <= 10 | | | 0.30 | met |
| drift, no bench offset (mV) | <= 1 | | | no value | pending |
| hold leakage into a well, VDD-0.425 V to VDD (pA) | <= 200 | | | 598 (at VDD) | misses |
| active power, 500 MHz, sequencer on the kit's cells (mW) | <= 0.8 | 0.301 | | | met |
| power-down current, 85 C, CLK stopped / running (uA) | <= 1 | 0.128 / 0.252 | | | met |
| input noise from .noise (mV rms) | <= 0.6 (stretch) | 0.511 | 0.473 | 0.559 | met |
| input capacitance (fF) | <= 80 | 49.97 | 50.65 | 50.11 | met |
| bit errors, PRBS7 +-10 mV, 127 bits | 0 | 0 | no value | 0 | pending at ss |
| sequencer bench failures (RTL and gates) | 0 | 0 | | | met |
| memory: threshold after a 1 against after a 0 (mV) | +-0.2 | -0.050 | -0.052 | -0.00003 | met |
| wells at the end of PRESET vs VREST (mV) | <= 5 | no value | no value | 3.78 | pending |
| wells' common mode at READY vs VREST (mV) | <= 20 | no value | no value | 0.96 | pending |
| largest common mode over a wake and ten refreshes (mV) | <= 20 | no value | | | pending |
| offset moved by a refresh with +-50 mV PRBS7 / static 10 mV on the pins (mV) | <= 0.2 | 0.0087 / no value | | | pending (static) |
| CAL_ERR, +100 mV bench offset (beyond the range) | 1 | 1 | 1 | 1 | met |
| well moved while CLK stops high / low for 100 ns mid-CAL (mV) | <= 1 | 0.766 / 0.26 (worst of three corners) | | | met |
| either well moved by 10 cycles of SP = SN at 0.45-0.60 V (mV) | <= 0.02 | | 0.0435 (least) | 0.154 | misses |
| well switches on during those cycles (ns) | 0 | 0 | 0 | 0 | met |
| VDD - VLO with 35 uA down packets, average / peak (V) | 0.375-0.425 | inside | inside | 0.366 / 0.363 | ff misses |
| calibrated offset sigma, model (mV) | <= 2 | | | | model not built |
| model against transistors (mV) | <= 0.6 | | | | not built |
| phase margin of the four guard followers, six well points (deg) | >= 45 | 62.9 | 64.9 | 61.0 | met |
| sequencer through the OpenROAD flow: violations, slack | 0, >= 0 | | | | not built |

The drawn core alone (`signoff run signoff/papcal_core.toml`, in the clean-clone CI of e7fa73a; the core is unchanged since): SIGNOFF PASS: DRC clean, LVS matched, the
row clkl_to_out met, the layout fault caught, 811.8 um2 (bounding box).

![papcal_core layout](doc/papcal_core.png)

Two planted faults, patches that signoff applies to a copy (tests/faults/): the pump's decision
inputs swapped (caught by errors_tt) and the ladder left on in power-down (caught by
pd_current). In the run named above the first was caught; under the second the pd run stopped
with 'timestep too small', so it was not (faults: 1 of 2; pending). One planted layout fault, the well of a load shorted to its tie
(tests/faults/well_short_of_tie.patch), is caught by the core's sign-off. The whole of `.ci/run`
took 58 minutes on 8 cores for b477b4c.

## 2. Bench times

The table below gives each bench's simulated time and its minutes at one corner, from the
working-tree run of b477b4c's content (signoff's run folders, one thread a run, eight runs at
once on eight cores, with up to three more runs on the same cores in its first minutes).
A run that stopped gives the time to its stop. wake at ff took 19.8 minutes under that load,
just inside the 20-minute bound; it was not timed alone.

| bench | what it runs | simulated | corners | minutes a corner |
|---|---|---|---|---|
| wake | wake, two refreshes, three servo windows | 1.75 us | tt ss ff | 11.8 / 16.9 / 19.8 (tt, ss stopped) |
| wake_neg | wake, one servo window | 0.69 us | tt ss ff | 8.2 / 7.6 / 8.2 |
| errors | wake, 127 bits of PRBS7 | 0.76 us | tt ss ff | 7.9 / 4.4 / 8.0 (ss stopped) |
| power | the sequencer on the kit's cells from READY, PRBS7 | 82.5 ns | tt | 8.0 |
| refresh10 | wake and ten refreshes | 1.87 us | tt | 12.7 (stopped) |
| cal_pins, cal_pins_dc | wake, a refresh with pin signal, two servo windows | 1.10 us | tt | 13.0, 10.1 (cal_pins_dc stopped) |
| cal_tran | wake, one servo window, 6 seeds | 0.69 us | tt | 8.0-8.4 a seed (seed 4 stopped) |
| calerr | wake, 200 ns of stopped clock, extension | 0.77 us | tt ss ff | 5.6 / 5.5 / 6.1 |
| drift, drift_zero | wake, 100 us of stopped clock, two servo windows | 101 us | ff | 10.5, 3.5 (drift_zero stopped) |
| memory | core and SR latch, decisions at +-1 mV | 0.64 us | tt ss ff | 4.3 / 4.1 / 4.4 |
| pd, pd_run | wake, power-down | 0.50 us | tt 85 C | 3.6, 3.9 |
| completion | bias, wellhold and pump, 120 cycles | 0.34 us | tt ss ff | 9.2 / 9.0 / 8.5 |
| blk_leak | bias, wellhold and pump, seven hold points, each its own run | 7 x 0.2 us | ff | 7.2 |
| blk_hold | bias and wellhold, PRESET and VLO | 0.6 us | tt ss ff | 0.7 / 0.7 / 0.7 |
| range | core and SR latch, three servo windows | 1.0 us | ss ff | 5.8 / 6.1 |
| offset_raw | core and SR latch, one servo window, 30 seeds | 0.5 us | ss ff | about 2 a seed |
| delay | clock gate, core and SR latch | 0.11 us | tt ss ff | 0.5 / 0.4 / 0.6 |
| stability | bias, wellhold and pump in hold: op and two .ac a loop at six well points | | tt ss ff | 1.2 / 1.4 / 1.2 |
| noise | .noise and .ac of the preamp | | tt ss ff | under 0.1 |
| seq_bench | RTL and gates in Icarus | | | under 1 |

## 3. Set-up

    make sim CORNER=tt     # the whole slicer wakes, calibrates and slices PRBS7 at +-10 mV, 500 MHz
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
two refreshes); `make seq-test`, `make seq-netlist`, `make seq-sta` (the sequencer). `make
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
