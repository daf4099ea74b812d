# Noise bench: onoise_total is already in volts

Seen: the first noise run printed vn_mv = 15.4 mV at tt, against an estimate of 0.4-0.5 mV.

Cause: the deck took the square root of onoise_total, which ngspice gives as V rms already
(the density curve at 10 MHz was 40 nV/rtHz, integrating to about 1.2 mV at the output).

Fix: vn_mv = onoise_total / gain: 0.53 mV at tt, 0.49 at ss, 0.59 at ff (gain 2.25, 2.32, 2.11;
`signoff sim signoff/papcal.toml noise --corner C`, 2026-12-23).
