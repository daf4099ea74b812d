# pump: both wells fall in the fine gear

**Seen.** refresh10 at tt (the CI run named in README.md): the wells' common mode against VREST at
READY is -66 mV after the wake, then -104, -137, -165, -189, -210, -228, -242, -254, -264 and
-270 mV after the ten refreshes, while W1 - W2 stays 127-152 mV. The same deck stopped at 720 ns
with the wells saved (build/dbg/cm, run with chgtol=1e-13, which moves this common mode by about
4 mV: bench-sim-time.md):

| phase | W1 | W2 | common mode |
|---|---|---|---|
| coarse, 150-300 ns | 1.064 -> 1.038 V | 0.904 -> 0.881 V | -15 -> -41 mV |
| wake's fine, 330-410 ns | 1.036 -> 1.003 V | 0.881 -> 0.851 V | -38 -> -84 mV |
| refresh, 440-560 ns | 1.001 -> 0.963 V | 0.852 -> 0.815 V | -115 -> -122 mV (VREST moves, see below) |

**Cause, as far as found.** In the fine gear both wells lose about 0.6-0.8 mV a cycle together,
with DOUT toggling: the fine down packets outweigh the fine up packets by over 1 mV a pair, where
the fine steps are 0.3-0.9 mV (pump-fine-kick.md). The common-mode loop's fine tail (one sub-unit)
does not pull it back. VREST itself sits 16 mV higher while CAL is high (1.011 V against 0.995 V
at rest) and jumps by 50-70 mV at each CAL edge, recovering over tens of ns: the pump's switched
tails kick the ladder's 8 kohm tap through the common-mode pair's gates.

**Fix.** Open: the corners-and-core issue repairs the pump (decision-timed packets, hard VLO
floor, common-mode loop within 20 mV at every corner); refresh10 is the test that guards it.
