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
