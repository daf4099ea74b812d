<!-- ---------------------------------------------------------------------------------------------
README.md: papcal, half-rate slicer with offset calibration
---------------------------------------------------------------------------------------------- -->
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
bea9d8e on 2026-12-26 (17:34 to 19:33, 119 minutes; verdict SIGNOFF OPEN, rc 0). The core (preamp and latch) is
extracted from its drawn layout in every bench; the other blocks are schematics. tt = 1.2 V
27 C, ss = 1.08 V -20 C, ff = 1.32 V 85 C. The datasheet, doc/datasheet.md, has the same figures
with the model's and the sequencer's.

The table below gives each row's figure at each corner. A figure that misses its limit is
listed in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay, CLK pin to DOUT, 10 mV, extracted core (ps) (ideal 30 ps CLK edge at the pin; DOUT loaded by 10 fF, without the sequencer's input; input changing 1 ns before the edge) | <= 800 | 348.5 | 465.4 | 306.7 | met |
| range, smaller direction (mV) | >= 15 | | 28.7 | 38.4 | met |
| uncalibrated offset sigma, 30 seeds (mV); range / 3 sigma | goal >= 1 | 5.23 (model bench) | 5.24; 1.82 | 5.19; 2.46 | met |
| calibrated offset sigma, model, 30 seeds (mV) | <= 2 (1 stretch) | 0.234 | 0.165 | 0.291 | met |
| model against the whole circuit, 6 seeds, worst (mV) | <= 0.6 | 0.414 | 0.386 | 0.562 | met |
| calibrated offset, whole circuit, kit mismatch, 6 seeds (mV) | +-1 | -0.139 to 0.244 | 0.029 to 0.272 | -0.056 to 0.428 | met |
| wake, PD low to READY within 1 mV of final, +15 mV bench offset (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| offset left after +15 mV in the short, after one refresh (mV) | <= 1 | 0.256 | 0.244 | 0.046 | met |
| READY after the wake, -15 mV bench offset (ns); offset left (mV) | <= 500; +-1 | 402.5; 0.307 | 402.5; 0.110 | 402.5; 0.307 | met |
| CAL_ERR after either wake | 0 | 0 | 0 | 0 | met |
| lowest node over a wake and a refresh, 27 nodes (V) (note a) | >= -0.1 | -0.066 | -0.067 | -0.062 | met on the 27 nodes |
| highest node less VDD, the same (V) (note a) | <= 0.1 | 0.103 | 0.119 | 0.081 | misses at every corner (pump nodes, R17) |
| wells at the end of PRESET vs VREST (mV) | <= 5 | 57.2 | 93.3 | 24.4 | misses |
| wells' common mode at READY vs VREST (mV) | <= 20 | 0.72 | 2.84 | 1.13 | met |
| largest common mode over a wake and six refreshes (mV); READYs | <= 20; 7 | 0.59; 7 | | | met |
| offset moved by a refresh with +-50 mV PRBS7 / static 10 mV on the pins (mV) | <= 0.2 | 0.088 / 0.047 | | | met |
| bit errors, PRBS7 at 1 Gb/s, +-10 mV, +15 mV bench offset, 127 samples | 0 | 0 | 0 | 0 | met |
| CAL_ERR, +100 mV bench offset (beyond the range) | 1 | 1 | 1 | 1 | met |
| well moved while CLK stops high / low for 100 ns mid-CAL (mV) | <= 1 | 0.303 / 0.267 | 0.215 / 0.171 | 0.691 / 0.275 | met |
| drift over 100 us, clock stopped, 34 mV bench offset (mV); low well from VLO (mV) | <= 1; <= 10 | | | 0.534; 6.12 | met |
| drift, no bench offset (mV) | <= 1 | | | 0.038 | met |
| drift on the model, 4 mV inside its range (mV) | <= 1 | | | 0.366 | met |
| hold leakage into a well, VDD-0.425 V to VDD, core on the wells (pA) | <= 200 | | | 735 (at VDD) | misses |
| either well moved by 10 cycles of SP = SN at 0.45-0.60 V (mV); switches on (ns) | <= 0.02; 0 | 0.054; 0 | 0.055; 0 | 0.079; 0 | misses |
| VDD - VLO with 35 uA down packets, average / peak (V) | 0.375-0.425 | 0.383 / 0.380 | 0.383 / 0.380 | 0.370 / 0.366 | ff misses |
| VDD - V(IBIAS), 10 uA in (V) | >= 0.35 | 0.781 | 0.603 | 0.960 | met |
| active power, 500 MHz, sequencer on the kit's cells (mW) | <= 0.8 | 0.304 | | | met |
| power-down current, 85 C, IBIAS off, CLK stopped / running (uA) | <= 1 | 0.215 / 0.147 | | | met |
| input noise from .noise (mV rms) | <= 0.6 (stretch) | 0.511 | 0.473 | 0.559 | met |
| input capacitance (fF) | <= 80 | 50.0 | 50.7 | 50.1 | met |
| memory: threshold after a 1 against after a 0 (mV) | +-0.2 | -0.050 | -0.051 | -0.000 | met |
| phase margin of the four guard followers, six well points (deg) | >= 45 | 62.7 | 64.7 | 60.9 | met |
| sequencer bench failures (RTL and gates, reset test) | 0 | 0 | | | met |
| sequencer through the OpenROAD flow: violations; setup, hold slack (ns); routed bench failures | 0; >= 0; 0 | 0; 0.064, 0.120; 0 | | | met |

Note a: the 27 nodes leave out the pump's comparator tails (ta, tb) and its wake latch (pndb),
which go further past the rails for under a nanosecond when CAL rises; the highest-node row is
missed at every corner.

The model's calibrated offset rests anywhere in its dither of about +-0.3 mV, so a change of
its parameters moves each seed's figure that much: with the pump's parameters taken from each
seed's own pump bench (the CI of dda503f, stopped at its 7200 s after its agreement runs had
ended) the model's worst against the circuit was 0.379 / 0.363 / 0.511 mV (doc/notes/ci-time.md).

The drawn core alone (`signoff run signoff/papcal_core.toml`, same CI run): SIGNOFF PASS: DRC clean, LVS matched, the row clkl_to_out met, the layout fault caught, 811.8 um2 (bounding box).

![papcal_core layout](doc/papcal_core.png)

Planted faults, patches that signoff applies to a copy (tests/faults/): the pump's decision
inputs swapped (must miss errors_tt: at 1 Gb/s with +15 mV in the short, the loop pushes the
offset the wrong way), the ladder left on in power-down (must miss pd_current), W2's hold
capacitor drawn at a tenth of its width (must miss model_drift: the model takes the capacitance
from its block bench), CLKEN taken from a rising-edge flop (must miss seq_bench), and on the
drawn core the well of a load shorted to its tie. In that CI run all five were caught (faults 4
of 4 on the slicer, 1 of 1 on the core).

Servo windows run with a dither of +-0.6 mV on the input while the servo is fine (benches/servo.inc):
without it a servo in alternating decisions rested anywhere in a band about 0.55 mV wide, and
the drift and pins_static readings moved with the step (doc/notes/bench-timestep-too-small.md
sections 9 and 10). The wake's own end state at ff still differs between reltol 1e-3 and the
kit's 1e-4 by about 0.5 mV of offset (`signoff/pending`, reltol-band).

## 2. Bench times

The table below gives each bench's simulated time and its minutes at one corner: alone, from
single `signoff sim` runs in the working tree on 2026-12-25 and 2026-12-26 (one thread a run,
up to eight runs on the eight cores), and in CI, from the clean-clone run of 64bf972 on
2026-12-26 (up to eight at once; the same decks as bea9d8e but drift and drift_zero, whose
column is from bea9d8e's). The same unchanged decks ran up to 45 % slower in that CI than in
the CI of 6b22cce the same morning: the machine's load moves every figure of the last column.
Whole-circuit decks run at about 11 minutes a simulated microsecond alone with the step capped
at 20 ps (doc/notes/bench-sim-time.md).

| bench | what it runs | simulated | corners | minutes a corner, alone | in CI |
|---|---|---|---|---|---|
| wake | wake, a servo window, one refresh, the final window | 0.97 us | tt ss ff | 11.2 / 10.1 / 11.6 | 15.4 / 13.8 / 17.2 |
| wake_neg | wake, one servo window | 0.63 us | tt ss ff | 7.0 / 5.8 / not run | 11.9 / 10.6 / 12.4 |
| errors | wake, 127 samples of 1 Gb/s PRBS7 | 0.69 us | tt ss ff | 7.4 / 6.4 / 8.1 | 10.9 / 10.2 / 12.8 |
| agree | the whole analog slicer's servo, block benches, wake to READY, the servo again, the model; 6 seeds | 0.23 + 0.42 + 0.23 us | tt ss ff | about 15 a seed at ff (six runs at once with two others) | 14.1-14.6 / 11.3-13.1 / 13.3-14.8 a seed |
| calerr | wake, 200 ns of stopped clock, extension | 0.77 us | tt ss ff | 7.1 / 6.1 / 7.2 | 10.2 / 8.6 / 10.1 |
| pins | wake, two refreshes with pin signal, three servo windows | 1.32 us | tt | 14.0; 17.2 with the dither | 21.3 |
| refresh | wake and six refreshes | 1.24 us | tt | 14.6 | 22.4 |
| drift, drift_zero | wake, 100 us of stopped clock, two servo windows | 101 us | ff | 15.7, 15.7 (drift_zero 19.6 beside the CI of bea9d8e) | 18.0, 20.6 |
| pd, pd_run | wake, power-down | 0.50 us | tt 85 C | 4.0, 4.0 | 5.8, 6.1 |
| power | the sequencer on the kit's cells from READY, PRBS7 | 82.5 ns | tt | about 6 | 7.6 |
| blk_leak | core, bias, wellhold and pump, seven hold points, each its own run | 7 x 0.2 us | ff | 10.1 | 16.1 |
| completion | bias, wellhold and pump, 120 cycles | 0.34 us | tt ss ff | ss 4.6 | 7.4 / 7.6 / 7.4 |
| memory | core and SR latch, decisions at +-1 mV | 0.64 us | tt ss ff | | 4.1 / 3.9 / 4.2 |
| range | core and SR latch, three servo windows | 1.0 us | ss ff | ff 4.4 | 5.3 / 5.6 |
| offset_raw | core and SR latch, one servo window in halving steps, 30 seeds | 0.10 us | ss ff | 0.35 a seed (ngspice alone on the decks of a CI run, eight at once; doc/notes/ci-time.md) | 0.3-0.5 a seed |
| model | offset_raw's servo, block benches (operating points, .noise), the model's wake; 30 seeds | 0.10 us | tt ss ff | about 0.6 a seed (two runs beside six agree runs) | 0.5-0.8 a seed |
| pump (make pump-params) | bias, wellhold and pump, 160 ns, no mismatch | 0.16 us | tt ss ff, before sign-off | 4.5-4.8 (three at once, beside other runs) | |
| model_drift | block benches with the pump's, the model's 100 us hold | 0.16 us | ff | 2.5 | 2.7 |
| flow | ORFS on the sequencer, OpenSTA at two corners, the routed bench twice | | no corners | about 1.2 on 2 cores | 1.7 on 2 cores |
| blk_hold, blk_bias, delay, stability, noise, seq_bench | block benches | | | | under 1 each |

CI: 119 minutes on 8 cores for the whole of `.ci/run` in the clean-clone run of bea9d8e named
above, against the 60 the model issue asked (`signoff/pending`, ci-time): the slicer's spec 98
minutes (5890 s), its planted faults 16 (947 s), the rest 5. Its spec took 768 core-minutes:
the agreement bench 310 (18 runs), the model bench 58 (90 runs), offset_raw 30 (60 runs), the
whole-circuit and block benches the rest. The clean-clone run of 64bf972, three hours before on
the same decks but the drift pair's, took 105 minutes and its spec 589 core-minutes: in bea9d8e's
run every bench ran about 30 % slower, pins and refresh 26.4 and 27.2 minutes, over the 20 a
corner. signoff starts the runs in the order of the rows that use them, the locked file's first
(delay, range, offset_raw, model, agree, wake, drift, power, pd, noise, errors, stability,
seq_bench, flow), then signoff/papcal.toml's, whose longest single runs lead; all eight cores
ran until the last three minutes of the spec (doc/notes/ci-time.md).

## 3. Set-up

    make sim CORNER=tt     # the whole slicer wakes past a +15 mV offset and slices 1 Gb/s PRBS7 at +-10 mV
    make test              # layout, the Tcl tests, the sequencer's bench, make model, make offset-hist,
                           # make pump-params, and both sign-offs (what CI runs)

`make test` needs `signoff`, the sign-off command of this machine (`signoff help`): it judges
every row of the specification over corners and mismatch, on the extracted core. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. Also needed: ngspice 45 with XSPICE and Icarus Verilog's
libvvp (d_cosim), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), KLayout (`klayout`,
and a Python with the klayout module in `PYTHON_EXE`), tclsh with tcllib, and the IHP SG13G2
kit under `PDK_ROOT`.

Also needed: Verilator (the model's lint), gnuplot (the model's plots; `.ci/run` installs
gnuplot-nox), and OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME` (the sequencer's flow).

Other targets:
- `make layout`: the drawn core into build/papcal_core.gds, then the project's LU.b and
  M1.e/M2.e measure.
- `make wake CORNER=ss`: PD falls, calibration runs, READY rises, one refresh.
- `make model`: the real-number model's own bench (wake, refreshes, PD, CAL_ERR on an offset
  beyond the range) at tt, ss and ff on model/params/, its Verilator lint and nine bad
  parameter files; about 1 minute.
- `make offset-hist`: 1000 dies a corner on the model before and after calibration, and 1 ms of
  refreshes at ff; the PNGs in doc/; about 2.5 minutes.
- `make pump-params`: the pump bench at tt, ss and ff, no mismatch, the three at once, into
  build/model/pump_CORNER.txt, which the model and agree benches read (about 2 minutes).
- `make model-params SIGMA_tt=.. SIGMA_ss=.. SIGMA_ff=.. SIGMA_RUN=..`: model/params/ from the
  model bench's block benches at each corner, no mismatch (about 2.5 minutes a corner).
- `make flow`: the sequencer through the stock OpenROAD flow (ORFS in `FLOW_HOME`, slow and fast
  Liberty; `NUM_CORES` cores, 2 by default, about 70 s). The routed GDS is
  build/flow/results/ihp-sg13g2/papcal_seq/base/6_final.gds and its LEF papcal_seq.lef beside
  it, the reports under build/flow/reports/; all stay in build/. `make flow-png` draws
  doc/papcal_seq_routed.png from the last routed GDS.
- `make plots CSV=.. WAKE=.. RUN=..`: doc/corners.png and doc/wake.png from a sign-off run's
  values.csv and one agree run's folder (the committed ones: the clean-clone CI of bea9d8e, agree
  at tt, seed 3).
- `make seq-test`, `make seq-netlist`, `make seq-sta`: the sequencer.

One bench at one corner: `signoff sim signoff/papcal.toml BENCH --corner tt` (add `--schematic`
for the core's schematic).

## 4. Layout of the project

- `cells/`: one block a file, hand-written SPICE (`papcal.sp` is the level above the leaves);
  `cells/papcal_seq.sp` is generated from `rtl/papcal_seq.sv` by `syn/seq_netlist.tcl`.
- `layout/`: `papcal_core.py`, the KLayout script of the drawn core (preamp and latch);
  `rules.py`, the project's measure of two kit rules (LU.b, M1.e/M2.e).
- `rtl/`, `syn/`, `tests/seq/`: the sequencer, its synthesis and its SystemVerilog bench;
  `syn/flow/`: the stock OpenROAD flow's configuration, SDC, hooks, `run.sh` (bench `flow`) and
  `measure.tcl` (its figures).
- `model/`: `papcal_model.sv`, the real-number model (the sequencer's RTL inside); its benches
  `tb_*.sv`; `params/`, its parameter files at tt, ss, ff (generated by `make model-params`);
  the gnuplot generators of doc/offset_hist_*.png and doc/record_ff.png.
- `benches/`: one plain ngspice deck a row, block benches `blk_*.sp` and `completion.sp`;
  `benches/model/`, the model's block benches (sensitivity, hold, pump, the whole analog
  slicer's servo, the agreement's wake), run by `scripts/model.tcl`;
  `benches/servo.inc` is the offset servo, bench equipment; `benches/cosim/` puts the
  synthesised sequencer in d_cosim; `*.inc` decks shared by two benches.
- `scripts/`: Tcl measurement scripts and `pair_offset.tcl` (puts a bench offset on XM1 in a
  schematic or extracted core), tested by `tests/tcl/` with cases in `tests/cases/`.
- `signoff/`: `papcal.limits.toml` (locked copy), `papcal.toml` (the slicer),
  `papcal_core.toml` (the drawn core alone), `crossings.toml` (outside CI), `pending`.
- `tests/faults/`: planted faults, patches that signoff applies to a copy.
- `doc/datasheet.md`: the datasheet; `doc/plots/`: the gnuplot generators of its plots.
- `doc/design_review.rst`: the design reviews' findings and the test of each;
  `doc/notes/`: each design failure met, with its cause and fix; `doc/papcal_core.png`.
