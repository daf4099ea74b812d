# bias: VREST accuracy against a fixed IBIAS

Seen: with the ladder in rppd, VREST is -13 mV (ss) and +10 mV (ff) off VDD-0.2 V, against
+-10 mV; VLO's reference A is -20/+24 mV off VDD-0.4 V (limit +-25 mV).

Cause: VDD - VREST = IBIAS x R, and the bench's IBIAS is an ideal 10 uA, so VREST follows
rppd's sheet, +-9 % over the kit's corners (260 ohm/sq typical, 234 bcs, 286 wcs).

Tried: a ladder unit of rsil (+3100 ppm/K) in series with rppd met -2.6/+3.3/-6.8 mV at
tt/ss/ff, but only because the corners pair wcs with -20 C and bcs with 85 C; at tt 85 C it
was 29 mV off. Not used.

Open: either IBIAS is a bandgap voltage over rppd in the lane (then an rppd ladder is exact
and the bench should model it so), or the VREST row needs trimming or a wider limit. A
question for the specification's owner.
