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
2de7243 on 2026-12-25 (19:42 to 21:27, 105 minutes; verdict SIGNOFF FAIL, rc 2). Two of its
items gave no figure: six of the model bench's 30 seeds at ss stopped at two measures of its
block benches, and so did one agreement seed at ss (cal_sigma and model_error, errors); commit
41f4f9d mends both measures (doc/notes/model-ss-seeds-stopped.md), and the six seeds then ran
in single runs. The core (preamp and latch) is extracted from its drawn layout in every bench;
the other blocks are schematics. tt = 1.2 V 27 C, ss = 1.08 V -20 C, ff = 1.32 V 85 C. The
datasheet, doc/datasheet.md, has the same figures with the model's and the sequencer's.

The table below gives each row's figure at each corner. A figure that misses its limit is
listed in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay, CLK pin to DOUT, 10 mV, extracted core (ps) (ideal 30 ps CLK edge at the pin; DOUT loaded by 10 fF, without the sequencer's input; input changing 1 ns before the edge) | <= 800 | 348.5 | 465.4 | 306.7 | met |
| range, smaller direction (mV) | >= 15 | | 28.7 | 38.4 | met |
| uncalibrated offset sigma, 30 seeds (mV); range / 3 sigma | goal >= 1 | 5.24 (model bench) | 5.25; 1.82 | 5.19; 2.47 | met |
| calibrated offset sigma, model, 30 seeds (mV) | <= 2 (1 stretch) | 0.235 | 0.183 (note a) | 0.297 | met |
| model against the whole circuit, 6 seeds, worst (mV) (note c) | <= 0.6 | 0.379 | 0.363 | 0.511 | met |
| calibrated offset, whole circuit, kit mismatch, 6 seeds (mV) (note c) | +-1 | -0.139 to 0.244 | 0.029 to 0.272 | -0.056 to 0.428 | met |
| wake, PD low to READY within 1 mV of final, +15 mV bench offset (ns) | <= 500 | 402.5 | 402.5 | 402.5 | met |
| offset left after +15 mV in the short, after one refresh (mV) | <= 1 | 0.010 | 0.159 | 0.152 | met |
| READY after the wake, -15 mV bench offset (ns); offset left (mV) | <= 500; +-1 | 402.5; 0.306 | 402.5; 0.107 | 402.5; 0.106 | met |
| CAL_ERR after either wake | 0 | 0 | 0 | 0 | met |
| lowest node over a wake and a refresh, 27 nodes (V) (note b) | >= -0.1 | -0.065 | -0.066 | -0.061 | met on the 27 nodes |
| highest node less VDD, the same (V) (note b) | <= 0.1 | 0.103 | 0.121 | 0.086 | misses at every corner (pump nodes, R17) |
| wells at the end of PRESET vs VREST (mV) | <= 5 | 53.2 | 91.5 | 20.8 | misses |
| wells' common mode at READY vs VREST (mV) | <= 20 | 0.73 | 4.63 | 1.08 | met |
| largest common mode over a wake and six refreshes (mV); READYs | <= 20; 7 | 0.74; 7 | | | met |
| offset moved by a refresh with +-50 mV PRBS7 / static 10 mV on the pins (mV) | <= 0.2 | 0.125 / 0.040 | | | met |
| bit errors, PRBS7 at 1 Gb/s, +-10 mV, +15 mV bench offset, 127 samples | 0 | 0 | 0 | 0 | met |
| CAL_ERR, +100 mV bench offset (beyond the range) | 1 | 1 | 1 | 1 | met |
| well moved while CLK stops high / low for 100 ns mid-CAL (mV) | <= 1 | 0.225 / 0.189 | 0.198 / 0.168 | 0.167 / 0.109 | met |
| drift over 100 us, clock stopped, 34 mV bench offset (mV); low well from VLO (mV) | <= 1; <= 10 | | | 0.534; 6.12 | met |
| drift, no bench offset (mV) | <= 1 | | | 0.038 | met |
| drift on the model, 4 mV inside its range (mV) | <= 1 | | | 0.369 | met |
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

Note a: the model bench at ss in that CI gave 24 of 30 seeds (six stopped at two measures of its
block benches); the figure is the sigma of all 30 from `signoff sim` of the model bench at ss
on commit 41f4f9d (build/lead/model_ss30, 2026-12-25), whose seed 3 stopped in the hold bench
and ran again in a single run of scripts/model.tcl with the hold bench's rshunt
(doc/notes/model-ss-seeds-stopped.md).

Note b: the 27 nodes leave out the pump's comparator tails (ta, tb) and its wake latch (pndb),
which go further past the rails for under a nanosecond when CAL rises; the highest-node row is
missed at every corner.

Note c: single `signoff sim signoff/papcal.toml agree` runs at tt, ss and ff on the working tree
of commit 6b22cce with the power-up start of doc/notes/bench-operating-point.md (build/lead/agree_tt,
agree_ss, agree_ff, 2026-12-26); every seed gave a value, CAL_ERR 0 in all 18. The same change starts
every whole-circuit deck from 0 V (benches/slicer.inc); the other whole-circuit rows are from the
CI of 2de7243, before it. The wake at tt after it (build/lead/wake_tt): READY 402.5 ns, offset
left 0.256 mV, PRESET 57.2 mV, highest node 0.103 V over VDD.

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
single `signoff sim` runs in the working tree on 2026-12-25 (one thread a run, up to eight runs
on the eight cores), and in CI, from the clean-clone run of 2de7243 named above (up to eight
at once).
Whole-circuit decks run at about 11 minutes a simulated microsecond with the step capped at
20 ps (doc/notes/bench-sim-time.md).

| bench | what it runs | simulated | corners | minutes a corner, alone | in CI |
|---|---|---|---|---|---|
| wake | wake, a servo window, one refresh, the final window | 0.97 us | tt ss ff | 11.2 / 10.1 / 11.6 | 13.1 / 11.2 / 13.4 |
| wake_neg | wake, one servo window | 0.63 us | tt ss ff | 7.0 / 5.8 / not run | 7.6 / 6.7 / 7.8 |
| errors | wake, 127 samples of 1 Gb/s PRBS7 | 0.69 us | tt ss ff | 7.4 / 6.4 / 8.1 | 8.7 / 7.5 / 9.0 |
| agree | the whole analog slicer's servo, block benches, wake to READY, the servo again, the model; 6 seeds | 0.23 + 0.16 + 0.42 + 0.23 us | tt ss ff | about 12 a seed (three runs at once with others) | 12-13 / 12-13 / 15-16 a seed |
| calerr | wake, 200 ns of stopped clock, extension | 0.77 us | tt ss ff | 7.1 / 6.1 / 7.2 | 7.1 / 6.1 / 7.2 |
| pins | wake, two refreshes with pin signal, three servo windows | 1.32 us | tt | 14.0; 17.2 with the dither | 15.1 |
| refresh | wake and six refreshes | 1.24 us | tt | 14.6 | 15.2 |
| drift, drift_zero | wake, 100 us of stopped clock, two servo windows | 101 us | ff | 15.7, 15.7 | 11.6, 10.5 |
| pd, pd_run | wake, power-down | 0.50 us | tt 85 C | 4.0, 4.0 | 4.5, 4.5 |
| power | the sequencer on the kit's cells from READY, PRBS7 | 82.5 ns | tt | about 6 | 5.9 |
| blk_leak | core, bias, wellhold and pump, seven hold points, each its own run | 7 x 0.2 us | ff | 10.1 | 11.2 |
| completion | bias, wellhold and pump, 120 cycles | 0.34 us | tt ss ff | ss 4.6 | 4.9 / 5.0 / 4.8 |
| memory | core and SR latch, decisions at +-1 mV | 0.64 us | tt ss ff | | 2.6 / 2.6 / 2.7 |
| range | core and SR latch, three servo windows | 1.0 us | ss ff | ff 4.4 | 4.3 / 4.7 |
| offset_raw | core and SR latch, one servo window in 4/1/0.3/0.1 mV steps, 30 seeds | 0.23 us | ss ff | about 0.75 a seed (eight runs at once) | 0.7-0.9 a seed |
| model | offset_raw's servo, block benches (operating points, 160 ns of the pump, .noise), the model's wake; 30 seeds | 0.23 + 0.16 us | tt ss ff | about 2 a seed | 2.25 / 2.19 / 2.37 a seed |
| model_drift | the same block benches, the model's 100 us hold | 0.16 us | ff | 2.5 | 2.4 |
| flow | ORFS on the sequencer, OpenSTA at two corners, the routed bench twice | | no corners | about 1.2 on 2 cores | 1.7 on 2 cores |
| blk_hold, blk_bias, delay, stability, noise, seq_bench | block benches | | | | under 1 each |

CI: 105 minutes on 8 cores for the whole of `.ci/run` (19:42 to 21:27, the CI run named above),
against the 60 the model issue asked (`signoff/pending`, ci-time): the slicer's spec 93 minutes
(5570 s), its planted faults 8 minutes, the rest 4. Of the spec's core-minutes, the model bench
took 205 (90 runs), the agreement bench 231 (18 runs), the other benches about 300. signoff
started the benches in the order of the locked rows (delay, range, offset_raw, model, agree,
then the rest), not in signoff/papcal.toml's order.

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
  values.csv and one agree run's folder (the committed ones: the clean-clone CI of 2de7243, agree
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
