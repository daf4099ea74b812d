# pump: up packets smaller than down packets

Seen: coarse up steps 0.75-2.1 mV against down steps 2.25-3.2 mV (blk_pump, all corners);
up/down match -60..-75 % against +-20 %; the common mode falls 23-58 mV in 80 decisions.

Cause: the up source MU (PMOS from VDD) has only VDD - W ~ 0.2 V of headroom, less the
switch drop; at the packet's start the dump switch opens before the well switch closes and
MU lifts U by ~0.1 V, so MU spends much of the packet in triode. The CM loop then cannot
raise the up current far enough.

Open: a gate-switched up source parked on its well (its drain never jumps), or a bigger
up/down ratio trimmed by the CM loop over a wider range.
