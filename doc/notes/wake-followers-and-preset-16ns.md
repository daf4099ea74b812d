# bias and wellhold: a safe wake, and PRESET in 16 ns

## 1. Followers started fully on at PD_A's fall (R15)
Seen: VLOR, tied to VSS in PD, met the VLO clamp and the PRESET follower with their sources
near VDD: VLOR -0.51 to -0.75 V, 4.2-6.3 mA from the wells. On the new timeline (PRESET 64 ns
after PD_A's fall) blk_hold at ss also showed the guard's tail node t at 5.2 V and tt, gk at
-0.41 V, the IBIAS pin at -0.43 V, the ladder's top at -0.21 V and pdb at -0.23 V.

Causes and fixes:
- Followers: a wake latch in papcal_wellhold (set by PD_A, cleared by PRESET) holds the clamp's
  sink, VLO's tie and the wells' ties until the first PRESET, so no follower has a sink before
  VLOR has settled. WP rests at VREST, not at VLO (which sits at VDD until then).
- Guard t: XGT's channel, forming as VB rose, took its charge from t while the pair was off.
  The series switches XGTS and XGKS (redundant with VB tied low by XGH) are gone, and the
  guards stay off until the wake latch clears.
- Ladder top and A overshoot: the top switch now waits for VBN (the boost's sense, kr), so A and
  VLOR rise under the sinks' full current. The IBIAS pin now sits on one diode (R21).
- Stacked gate nodes: the latch is ratioed (no series stack), and the gon stack puts pnd at VDD.

blk_hold after the fixes (build/h_a/final_hold_*): node_min_v -0.084 / -0.074 / -0.058 V and
node_max_v 1.137 / 1.251 / 1.364 V at ss / tt / ff (bounds VSS-0.1, VDD+0.1).

Still open: a run with CAL falling into hold (not in blk_hold) took the guard's t to 1.88 V
at ss 40 ns after the hold started. The wellhold sink's peak moved to PRESET's rise: 4.2 / 5.5
/ 6.8 mA, with 2.2 / 3.5 / 4.4 mA peak from VDD.

## 2. R21: the pin on two stacked diodes
Fix: XMD0 alone at the pin, which joins the unit's gate through a switch that carries no DC
current. VC comes from a separate 0.8 uA branch (twelfth-unit sink, PMOS mirror, diode stack).
The cascodes are 4u/0.2u, so VC has little gate to charge. Headroom 0.603 / 0.781 / 0.960 V.
Total current 36.5 / 38.6 / 39.9 uA (limit 40). With the branch at 2.5 uA, ff read 40.9 uA.

## 3. VLOR's kick at PRESET's rise
With S starting 0.2 V over A, the PRESET follower's 40 units kicked VLOR to -0.14 V at ss.
What was tried on VLOR's decoupling to VDD:

| decoupling | VLOR lowest (ss) | settling to 1 % (ss, blk_bias) |
|---|---|---|
| none | -0.138 V | 50.8 ns |
| 1 pF | (not run) | 171 ns |
| 0.3 pF | -0.001 V | 75 ns |
| 0.15 pF (kept) | -0.041 V | 50.1 ns |

At tt and ff the bias still settles in 72 / 71 ns. Only ss carries the 60 ns limit, but
PRESET starts at 64 ns.

## 4. PRESET within 5 mV in 16 ns: not met
On the new timeline the wells end PRESET 92 / 49 / 12 mV over VREST at ss / tt / ff
(preset_err_w1_mv). Each well sees SJa + SJb (about 2.4 kOhm at ss) into the driver's WP
(RW || (RDEG + 1/gm), about 0.54 kOhm) with 4.8 pF: tau of about 13 ns against a 16 ns PRESET.
Meeting 5 mV needs tau of about 3.5 ns, so no more than about 700 Ohm in all.

| attempt | change | ss result | not kept because |
|---|---|---|---|
| 1 | as built, new timeline | +89 mV | tau 13.5 ns |
| 2 | 80 follower units, RW = RDEG = 1 RU (400 uA), SJa 12u/0.2u, SJb 32u, XDP/XSWP/XSWW doubled; no latch | wells 0.875 V against VREST 0.845 V then and 0.867 V final; tau 5.5 ns | VLOR kicked to -0.16 V, and VREST and VLOR 20 and 60 mV off at PRESET's fall. SJa's W/L 3.4x raises the leak at a well at VDD by as much (ff: 20 pA/um/mV at l=0.2u against 14 at l=0.3u) |
| 3 | attempt 2 with the wake latch and WP at VREST | +33 mV (+19 mV against the final VREST) | VLOR with 80 units took past 64 ns to settle; same leakage cost |

Cause: one switch cannot both leak under 200 pA with a well at VDD and pass 1 pC in 16 ns. The
leak comes from the guard's error times SJa's subthreshold conductance, so it scales with W/L,
as the on-resistance does inversely. The degenerated driver's output resistance is about R/2,
so the driver needs about 1 mA and 200 units of gate on VLOR.

Open: a driver that senses the wells (an amplifier, so it needs a stability row), or a
well-side path that is low-resistance in PRESET and shut with Vsg < 0 in hold. Row
preset_w1/preset_w2 stays pending.
