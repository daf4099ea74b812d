# pump: switched nodes over VDD in the wake (row wake_node_high)

Seen (CI of 1f13e1a, wake at ss, VDD 1.08 V): su1 1.199 V, su2 1.199 V, sd1 1.201 V, the pump
guard's output g2 1.187 V; wake_node_high 0.121 V at ss, 0.102 V at tt (limit 0.1).

Cause, from a 450 ns rerun of that deck at ss with every node written (build/lead/nh):
- sd1 rests at VDD from hold (XHD1 lifts it), rises 0.04 V as en turns XHD1 off at CAL's start,
  and floats there until its well's first down packet; the switch XSD1's gate then kicks it
  to 1.2005 V (193.53 ns) before the channel forms.
- su1 sits at VDD during an up packet; when gu1 turns XSW1 off, its gate charge lifts su1
  0.08-0.12 V over VDD, and MU1 drains it into the well over about a nanosecond.

Three attempts, each the full wake deck at ss (`signoff sim` in scratch worktrees, since removed):

| attempt | su1 / su2, V | sd1 / sd2, V | g2, V | wake_node_high at ss, V |
|---|---|---|---|---|
| as built | 1.199 / 1.199 | 1.201 / 1.145 | 1.187 | 0.121 |
| 1: half-size dummies on su and sd, gated by each switch's complement | 1.148 / 1.168 | 1.120 / 1.133 | 1.187 | 0.107 |
| 2: 1, and sd lifted to VREST in hold, not VDD | 1.148 / 1.168 | 1.060 / 1.060 | 1.187 | 0.107 |
| 3: 2, and the pump guards on from the first CAL (not only in hold) | 1.147 / 1.197 | 1.061 / 1.061 | 1.197 | 0.117 |

Attempt 3 met the row at tt (0.065 V) and ff (0.040 V). The dummies take the switches' charge
back; g2, the pump guard's held output, then sets the figure, and with the guard running
through CAL su2 and g2 rose together to 1.197 V at ss. Residual at ss: 0.048, 0.040 and 0.038 mV.

Not adopted: none meets the row at ss, and the pump issue rebuilds these nodes (one shared tail,
a dump between packets, nothing floating on a well's path). The row stays in `signoff/pending`
with the best figure, 0.107 V at ss (attempts 1 and 2).
