# papcal_seq: idle power 111 uW against a 20 uW budget (open)

**Seen.** benches/seq_gates.sp at tt (1.2 V, 27 C, 500 MHz): 111.4 uW from the supply
while READY is high and no request is pending (430-490 ns), CLKL driving 20 fF, DEC
toggling every cycle. The counter and decision clocks are off there (gate-level bench:
no counter-clock edge in 40 idle cycles).

**Cause.** The kit's cells cost more per clock than the budget assumed. Measured one cell
at a time on the same transistors (tt, 500 MHz, 5-21 ns average):

| what sees CLK in idle | each | in papcal_seq | uW |
|---|---|---|---|
| sg13g2_dfrbpq_1, clock running, D and Q still | 9.9 uW | PD sync 2, CAL_REQ sync 2 | 39.5 |
| sg13g2_inv_1 on CLK (falling-edge CAL_REQ sync) | 4.4 uW | 1 | 4.4 |
| sg13g2_lgcp_1, gate off | 7.3 uW | counter, decisions | 14.7 |
| sg13g2_lgcp_1, gate on, into the AND | 16.3 uW | CLKL | 16.3 |
| sg13g2_and2_1 into 20 fF | 21.0 uW | CLKL | 21.0 |
| rest: DEC into the idle decision flops and XOR, leakage | | | about 15 |

The two flops that the brief asks for on the free-running clock for CAL_REQ cost 20 uW
alone; the CLKL path (the slicer's latch clock, running by design) costs 37 uW, 14 uW of it
the 20 fF load itself.

**Options (not applied).** (1) Clock the PD release synchroniser from the counter's gate,
opened asynchronously by the PD release and closed once it has passed: -20 uW. (2) Run the
CAL_REQ synchroniser on the gated clock too, with CAL_REQ's level opening the gate: nothing
but the two idle gates and the CLKL path would see CLK (about 15 + 37 uW); the price is an
asynchronous enable into an ICG latch (a rare short first pulse, on flops whose D equals Q
in READY). (3) Count the CLKL path with the latch's budget. Each departs from the brief
(two flops on the ungated CLK), so they wait for the lead's decision.
