# guards: held off in hold by their own enable

Seen: with the bias, wellhold and pump in hold at ff (an operating point, wells forced to
VDD-0.425 ... VDD), every guard output sat at 0 V: pump g1 0.8 mV, wellhold g1 0.2 mV, wells at
1.12 V. The join switches' midpoints (M1, M2) sat at 0.11 V and the pump's up sources (su1, su2)
at 0.25 V, so SJa and MU each had about 1 V across them at Vsg <= 0. This was the "about 1 nA
out of each well" of wellhold-hold-leakage.md, and the stability bench read no loop gain (|T| at
most 0.2).

Cause: XGP, which pulls o1 to VDD while the guard is off, had its gate on onb. In hold (ON high)
onb is low, XGP conducts, o1 sits at VDD and the output PMOS never turns on. Both copies of the
guard (papcal_pump_guard, papcal_wellhold_guard) had it.

Fix: XGP's gate on ON. Operating point at ff after the fix, and the sizes it then needed, in
wellhold-hold-leakage.md (attempt 1) and guard-phase-margin.md.

## Then: the wellhold guards in CAL
Seen, once the guards ran: calerr at tt moved both wells 1.49 mV (common mode, down) while CLK
stopped high for 100 ns mid-CAL (limit 1; 0.36 mV with the guards dead), and completion at ss
moved the wells 0.48 mV. The wellhold guards ran whenever PD_A and PRESET were low, so in CAL
too, slewing after wells that move by a packet a cycle.
Test: the same calerr run with the wellhold guards' ON tied low: 0.145 mV.
Fix: papcal_wellhold takes CAL, and its guards run in hold only (PD_A, PRESET and CAL low), as
the pump's do. `signoff sim` at tt after it: 0.766 mV (calerr, met); completion at ss 0.0435 mV
(limit 0.02, was 0.114 before the guards ran).
