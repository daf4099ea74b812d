# Drift: the offset slicer's low well ends below VLO and drifts 2.2 mV

Seen (`signoff sim signoff/papcal.toml drift --corner ff`, 2026-12-23): with a 38 mV bench offset
the loop left W2 at 0.883 V while VLO was 0.923 V (40 mV below the clamp), W1 at 1.204 V; over
100 us with the clock stopped that slicer's offset moved 2.18 mV (limit 1); the slicer with no
bench offset moved 0.085 mV.

Cause: the down pump stops at VLO only through a starving PMOS cascode (a soft floor), so repeated
down packets push a well past VLO; there the load's source junction is forward biased by 0.44 V and
leaks far more than the 200 pA budget. The pump's own off-leakage at ff is also over its 20 pA share
(173 pA at VDD - 0.425 V, pump-off-leakage.md).

Fix: not made yet. The plan's clamp discharges the wells into VLO (the pump's discharge must end
on VLO itself); the row stays in signoff/pending with 2.18 mV.

## Third round: the bench offset
Seen: with 37 mV (the last round's offset) the drift deck at ff left W1 at 1.3335 V and W2 5.2 mV
over VLO and the servo slewed: the loop sat at its range edge and gave no figure
(build/lead/g_drift). The range bench at ff still reads 38.4 mV (build/lead/g_range_ff), but the
wake holds the wells' common mode at VREST, which sits 13 mV under VDD - 0.2 V at ff, so the top
well meets VDD before the bottom one meets VLO.

Fix: the bench offset is 34 mV, 4 mV inside the range. Run at ff (build/lead/g_drift2): W2 5.7 mV
over VLO (row drift_well_near_vlo, at most 10), W1 at 1.295 V; over the 100 us stop W1 moved
-0.43 mV and W2 +3.74 mV; the offset -0.047 mV before and -0.039 mV after, drift 0.008 mV.

Not understood: a 4.2 mV change of W1 - W2 would move the offset by about 0.3 mV at the plan's
sensitivity of about 0.07; the servo saw 0.008 mV. Not looked into further in this round.
With the drift decks' step breakpoints every 10 ps (bench-timestep-too-small.md section 8) the
same deck read W1 -0.56 mV, W2 +3.79 mV and an offset of 0.052 mV before and 0.548 mV after:
drift 0.497 mV (build/lead/n_drift), which fits that sensitivity. The 0.008 and 0.051 mV of the
20 ps runs do not; the step moved the figure.
