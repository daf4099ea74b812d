# pump: where the steered currents wait between packets

Seen: with both dumps on VLO, fine packets were 0 mV up and 1.4 mV down (should be 0.34),
and the common mode walked 30 mV down in 80 decisions.

Cause: the switched nodes U (up) and Z (down) rest at VLO between packets and jump to the
well's level (0.1-0.2 V higher) at each packet; their capacitance (large current-source
drains, 10-20 fF) takes C x dV from the well: about 2-4 fC, more than a fine packet (1.65 fC).

Fix, partial: a dump node D held at VREST by a unity-gain 5T OTA (gate input on VREST), with
200 fF of decoupling; the up source runs in weak inversion. Fine packets now 0.13-0.8 mV,
still not 1/8 of coarse (coarse/fine 4.1-4.6 against 8).

Tried and dropped: make-before-break (dump switches opened one gate after the well switch
closed): it shorted each well to D for a gate delay and halved the packets.

Second round: the shared dump node D is gone; each path dumps into its own well's guard
(pump-up-packet.md, pump-guard-offset.md, pump-fine-kick.md).
