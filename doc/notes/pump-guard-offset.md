# pump: the guard followers' offset

Seen: guards G1, G2 (5T NMOS-input followers of W1, W2) sat 13-60 mV below their wells
during CAL, 10-18 mV with no load; the switched nodes then moved charge into the wells
again, and fine packets went the wrong way on one well.

Cause: (1) in a 5T follower the output is the pair's drain, so any load current (the
difference between a well's up and down sources, a few uA) must unbalance the pair:
offset = I / gm. (2) A wide pair (w=32u) in deep weak inversion put its common source at
0.71 V, leaving the diode-side input device at Vds = 0.1 V, near triode: ~10 mV systematic.

Fix: a two-stage follower - 5T first stage (pair w=4u l=4u, so Vgs ~0.45 V and both input
devices saturated), PMOS common-source second stage (w=64u, low Vsg keeps the first stage's
output high enough) with a 20 uA sink, Miller cap 0.5 pF; the feedback-side input device
3.85u wide against 4u trims the remaining -3 mV (unequal Vds). guard_op (wells forced at
VREST): offset +0.10/-0.08 mV tt (CAL low/high), +0.09/-0.25 ss, +0.07/+0.15 ff.

Open: its speed. Stage 1 at 5 uA with 0.5 pF gives tau ~7 ns, so Gi lags a well that moves
2-3 mV a cycle by several mV in coarse.
