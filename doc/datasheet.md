<!-- ---------------------------------------------------------------------------------------------
datasheet.md: papcal datasheet
---------------------------------------------------------------------------------------------- -->
# papcal: half-rate data slicer with offset calibration, IHP SG13G2

## 1. Description

papcal is one of the two half-rate data slicers of a 1 Gb/s SerDes receive lane, a hard macro on
IHP SG13G2 (sg13_lv MOS). A preamplifier drives a StrongARM latch and an SR latch at 500 MHz. The
preamplifier's diode PMOS loads sit each in its own n-well, W1 and W2. At every wake-up a loop
(the latch's decision, a charge pump, the two wells held on cap_cmim) moves the wells apart until
the input offset is gone (analog adaptive body bias, after "An Analog On-Chip Adaptive Body Bias
Calibration for Reducing Mismatches in Transistor Pairs", section 4.1, with the slicer's own latch
as the comparator). The wells then hold, and the lane re-runs a short refresh at least every
100 us.

Features (figures from the clean-clone CI run of bea9d8e, section 4):
- input offset after calibration: sigma 0.234 / 0.165 / 0.291 mV at tt / ss / ff (model, 30 seeds
  a corner);
- correction range 28.7 mV at ss, 38.4 mV at ff (at least 15 mV);
- PD low to READY 402.5 ns at every corner (at most 500 ns);
- 0.30 mW active at 500 MHz, 0.21 uA in power-down (analog blocks, 85 C, IBIAS off);
- one supply, 1.08-1.32 V, -20 to 85 C.

The block diagram below shows the blocks and their signals.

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

## 2. Pins

The table below lists the macro's pins (cells/papcal.sp, subcircuit papcal).

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V, one supply for analog and logic |
| INP, INN | in | data from the lane's CTLE, 1 Gb/s (the slicer samples every other bit at its centre), common mode 0.75 V, at least +-10 mV; input capacitance 50 fF |
| CLK | in | 500 MHz, 50 % duty, rail to rail; may stop at any time |
| IBIAS | in | 10 uA into the pin from the lane's bias, turned off by the lane while PD is high (in power-down the pin is tied to VSS, so a source left on flows there); the pin sits at least 0.35 V under VDD |
| PD | in | asynchronous, high = power-down; its release is synchronised |
| RST_N | in | asynchronous reset of the sequencer, active low |
| CAL_REQ | in | refresh request from the lane's idle slot, at most 100 us apart; ignored while READY is low |
| DOUT, DOUTB | out | the decision, valid while READY is high; 10 fF load in every bench |
| READY | out | high once the wells hold a calibration's result; low in any calibration and in PD |
| CAL_ERR | out | sticky: a calibration ended without its decisions toggling; held through PD; cleared by RST_N or at the next wake's start |

## 3. Operating conditions

The table below gives the conditions under which every figure of this datasheet is judged.

| corner | process | VDD | temperature | passives | input common mode |
|---|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical | 0.75 V |
| ss | slow n, slow p | 1.08 V | -20 C | wcs | 0.75 V |
| ff | fast n, fast p | 1.32 V | 85 C | bcs | 0.75 V |

Mismatch: the kit's mismatch models, 30 fixed seeds a corner (6 for the agreement). The lane
drives each input through 200 ohm. The crossed corners (process against supply, temperature and
passives) are in doc/notes/crossings.md, outside this table.

## 4. Results

The table below gives every row at every corner, from the clean-clone CI run of bea9d8e on
2026-12-26 (`signoff run signoff/papcal.toml`; README section 1 names it). Transistor rows run on
the extracted core with the other blocks as schematics; the model's rows run the real-number
model on parameters from block benches at the same corner, at the same seed but for the pump's,
which come from the corner without mismatch; the sequencer's rows run its
RTL, its gates and its routed netlist. A figure that misses stands in section 10.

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

The plot below gives the delay and the calibrated offset over the corners, from the same run.

![delay and residual over the corners](corners.png)

## 5. Wake and refresh timing

The table below gives the wake's phases in cycles of the 2 ns CLK (rtl/papcal_seq.sv).

| phase | cycles | what runs |
|---|---|---|
| PD release | 2 | synchroniser on CLK |
| bias settle | 32 | bias on; nothing follows VLOR yet |
| PRESET | 8 | both wells joined and driven to VREST |
| CAL, coarse | 112 | one packet a decision, coarse gear |
| CAL, fine | 48 | fine gear; the check: at least 4 toggles in its last 32 decisions |
| extension | 64 | fine, only after a failed check; a second failure sets CAL_ERR |
| refresh | 64 | fine gear, no PRESET, on CAL_REQ while READY |

READY rises 402.5 ns after PD falls at every corner (wake row, section 4). A refresh takes READY
low for its 64 fine cycles (128 ns) and the request's synchroniser. The wells hold between refreshes; their drift over 100 us with the clock stopped is
the drift row.

The plot below shows a wake on the transistors at tt, seed 3 of the agreement bench in the
clean-clone CI of bea9d8e (raw offset -6.85 mV): the wells, READY, and the input offset as the
model reads the wells
(os_raw + S (W1 - W2)), with the servo's reading after READY.

![wake](wake.png)

## 6. Power modes

The table below gives the supply current in each mode at tt, from the clean-clone CI run of
bea9d8e.

| mode | condition | figure | limit |
|---|---|---|---|
| active, READY | 500 MHz, PRBS7 on the pins, sequencer on the kit's transistor cells | 0.304 mW | 0.8 mW |
| power-down, CLK stopped | analog blocks, 85 C, IBIAS off | 0.215 uA | 1 uA |
| power-down, CLK running | analog blocks, 85 C, IBIAS off | 0.147 uA | 1 uA |

In power-down every bias is off, with the lane's IBIAS source off, as the pin table asks; the
wells are tied to VDD; CAL_ERR is held.

## 7. Sequencer

The sequencer (rtl/papcal_seq.sv) has no registers that the lane writes: its inputs are PD,
RST_N, CAL_REQ and the decision. The table below lists its state flops.

| flop | meaning |
|---|---|
| pd_s1, pd_s2 | PD release synchroniser; PD_A = not pd_s2 |
| req_s1, req_s2 | CAL_REQ synchroniser, falling edge |
| clken_q | CLKEN, falling edge: changes only while CLK is low |
| settle_q, preset_q, cal_q, gear_q, ext_q, ready_q | the phase; outputs PRESET, CAL, GEAR, READY |
| cnt, last_q | cycles left in the phase |
| dec_q, tog_q, tcnt | the decision, its toggle, toggles in the check window |
| cal_err_q | CAL_ERR |

The table below gives the sequencer through the stock OpenROAD flow (syn/flow; bench flow in
the clean-clone CI of 2de7243, 103 s on 2 cores), timed by OpenSTA on the routed block with its
parasitics, one corner at a time, with a 5 % derate.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit |
|---|---|---|---|
| setup slack at 500 MHz (ns) | 0.064 | 0.587 | >= 0 |
| hold slack (ns) | 0.284 | 0.120 | >= 0 |
| the sequencer's bench on the routed netlist with the corner's SDF | 353 checks, 0 failed | 353 checks, 0 failed | 0 |

Routed with no violation: the router's DRC, KLayout's DRC of the GDS (its density rules are the
chip's fill) and unrouted nets all 0. 146 cells, 2571 um2 of cells in a 100 um core (the stock
power ring wants one that size). The sequencer's bench also passes on the RTL and on the
synthesised gates, its reset test among its checks (no unknown on any output).

![routed sequencer](papcal_seq_routed.png)

## 8. The model in a lane simulation

model/papcal_model.sv is a real-number SystemVerilog model of the slicer and its calibration
with rtl/papcal_seq.sv inside. Its ports are the macro's, with the input as a real:

```
papcal_model dut (.CLK(clk), .PD(pd), .RST_N(rst_n), .CAL_REQ(cal_req), .vin_mv(vin_mv),
                  .DOUT(dout), .DOUTB(doutb), .READY(ready), .CAL_ERR(cal_err),
                  .w1(w1), .w2(w2), .offset_mv(offset_mv));
```

Plusargs: +params=model/params/CORNER.txt (required), +seed=N (the latch noise, required),
+os_raw_mv=X (the die's raw offset), +os_bench_mv=X (an offset inside the input short). Compile
with Icarus (`iverilog -g2012`) or Verilator (`--timing`). The equations, in the order the model
applies them:
- threshold = os_raw + os_bench + sens(W1 - W2), sens a table from the preamp's operating
  points; DOUT = 1 when vin_mv plus Gaussian noise (noise_mv rms, the preamp's .noise) exceeds it;
  in CAL the inputs are shorted;
- one packet a decision while CAL: DOUT = 1 moves W1 down and W2 up, DOUT = 0 the reverse, by the
  gear's step, long or short as (W1 + W2)/2 lies under or over VREST (the built common-mode
  comparator); a down packet only while its well is over VLO;
- PRESET: both wells toward VREST with tau_preset; PD: both on VDD;
- hold: dW/dt = I(W)/C, I from the well's leakage table.

The parameters come from block benches at each corner (benches/model/, run by
scripts/model.tcl): sensitivity, pump steps (16: gear, well, up or down, long or short), VLO,
PRESET's time constant, leakage at 18 well voltages from VDD - 0.426 V to VDD - 1 mV, each
well's capacitance, noise. The pump bench gives the steps, VLO and PRESET's time constant once
a corner, without mismatch (`make pump-params`, before sign-off; doc/notes/ci-time.md).
model/params/ holds them at tt, ss and ff with no mismatch, written by `make model-params` on
2026-12-25 from the model bench's block benches (each file's header names its run); their
sigma_raw_mv is the transistors' 30-seed sigma at the corner: 5.2366 mV at tt (the model bench's
raw offsets in the clean-clone CI of 2de7243), 5.2529 and 5.1944 mV at ss and ff (offset_raw in
the clean-clone CI of c7f6789).

The table below gives the model against the transistors.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| calibrated offset sigma, model, 30 seeds (mV) | 0.234 | 0.165 | 0.291 | 2 (1 stretch) |
| model against the whole circuit, same die, worst of 6 seeds (mV) (section 4) | 0.414 | 0.386 | 0.562 | 0.6 |
| drift over 100 us, clock stopped, 4 mV inside the range (mV) | | | 0.366 (transistors: 0.534 at 34 mV) | 1 |

The agreement bench reads the raw offset and the calibrated offset on the whole analog slicer's
own devices. The kit draws mismatch device by device in netlist order, so a seed is one die only
within decks that expand the same devices in the same order (doc/notes/model-mismatch-order.md).
The model's other parameters come from block benches at the same seed, the pump's from the
corner's pump bench.

The table below gives 1000 dies a corner on the model (`make offset-hist` on 2026-12-25, in the
tree of the commit that added this datasheet), their raw offsets drawn with the transistors'
30-seed sigma at that corner; none ended with CAL_ERR. The histograms follow it.

| corner | sigma before (mV) | sigma after (mV) | mean after (mV) | worst after (mV) |
|---|---|---|---|---|
| tt | 5.181 | 0.220 | -0.026 | 0.744 |
| ss | 5.197 | 0.185 | -0.024 | 0.650 |
| ff | 5.139 | 0.280 | -0.026 | 1.017 |

![offset histogram, tt](offset_hist_tt.png)
![offset histogram, ss](offset_hist_ss.png)
![offset histogram, ff](offset_hist_ff.png)

The record below is 1 ms on the model at ff, 85 C, with a refresh every 100 us (the same `make
offset-hist` run) and 29.57 mV inside the input short, 4 mV inside the model's range, so one well
sits near VLO as in the drift bench; the clock stopped or running between refreshes. The offset
moved at most 0.369 mV (stopped) and 0.374 mV (running) between refreshes.

![1 ms record at ff](record_ff.png)

## 9. Layout and area

The core (preamp and latch) is drawn by layout/papcal_core.py from the kit's PCells: input pair
and loads common-centroid with dummies, each load in its own n-well, the latch's input pair
common-centroid. It passes the kit's DRC and LVS (signoff/papcal_core.toml). The hold capacitors
(2 x 3000 um2 of cap_cmim) belong to the wellhold and stay schematic; MIM sits above the devices.

| part | area |
|---|---|
| core, bounding box (signoff/papcal_core.toml, CI of bea9d8e) | 811.8 um2 |
| sequencer, routed block (bench flow, CI of 2de7243) | 2571 um2 of cells (146), 100 um core |
| hold capacitors (schematic) | 2 x 3003 um2 |

![core layout](papcal_core.png)

## 10. Not met

The table below lists what is not met, each with its reason (figures from the CI run of section 4);
signoff/pending holds the same
items with their full reasons and figures.

| item | figure | limit | reason |
|---|---|---|---|
| wells at the end of PRESET (preset_w1, preset_w2) | 57 / 93 / 24 mV at tt / ss / ff | 5 mV | 16 ns of PRESET into 4.8 pF through 2.4 kohm of join switches; six attempts recorded |
| highest node over a wake (wake_node_high) | 0.10 / 0.12 V over VDD at tt / ss on the 27 nodes | 0.1 V | the pump's switched nodes (R17); three attempts recorded; the pump rebuild. The 27 nodes leave out the pump's comparator tails (ta, tb) and its wake latch (pndb), which go further past the rails for under a nanosecond when CAL rises; the highest-node row is missed at every corner. |
| hold leakage (hold_leak) | 734 pA at ff | 200 pA | the loads' forward-biased source junctions at VDD - 0.425 V, the pump's up source and the join switch at VDD (R18) |
| completion | 0.05-0.08 mV | 0.02 mV | leakage on pump nodes that float in CAL (R17); the pump rebuild |
| VLO under the pump's packets (vlo_pump, vlo_pump_peak) | 0.370 V under VDD at ff | 0.375-0.425 V | 35 uA packets that the built pump never sends (R16); the pump rebuild |
| crossed corners | vlo_pump off its band at three | | VLO follows a ladder of rppd units (doc/notes/crossings.md) |
| latch input pair, latch power | 6u/0.13u drawn; 114 uW | 8u/0.2u; 100 uW (plan) | not redrawn yet |
| simulation speed, reltol | about 11 minutes a simulated us; the wake's end state at ff moves with reltol | 5 minutes; the loop's fine step | the whole-circuit decks' one loosening (reltol 1e-3) |
| CI time | 119 minutes | 60 minutes | the agreement's 18 whole-circuit wakes and servos, the other whole-circuit benches (doc/notes/ci-time.md) |
