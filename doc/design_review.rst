Design review of the plan, second round: cases
===============================================

Cases found by reading the plan and the specification (nothing was simulated in that review),
each checked here against what is built.

1. The wake bench had no offset to remove
-----------------------------------------
Held for the plan: with no mismatch and no bench offset the wells start at the answer, so a loop
too slow for the range still reports a quick wake. Now the wake bench puts +15 mV inside the input
short (on the preamp's input device XM1, by ngspice ``alter``), and two rows of the project's own
bound what it leaves: ``residual`` (the final offset's magnitude at most 1 mV) and
``cal_err_wake`` (CAL_ERR low). The -15 mV run is not built yet (listed in signoff/pending).

2. CAL_REQ was neither a level nor an edge
------------------------------------------
Held for the plan. Now defined: a synchronised rising edge of CAL_REQ while READY is high starts
one refresh; a level held past READY starts nothing more; CAL_REQ must return low before another
request counts; an edge while READY is low is ignored. The sequencer's bench
(tests/seq/tb_papcal_seq.sv) runs a request held past READY (exactly one refresh) and a second
request after CAL_REQ went low (a second refresh), on the RTL and on the gate-level netlist.
