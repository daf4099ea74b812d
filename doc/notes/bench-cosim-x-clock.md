# benches: the sequencer skipped calibration with the step capped at 10 ps

Seen (design review, third round, R20): the wake deck at ff with `tran 2n 1750n 0 10p` ran to
its end, but READY rose at 10.54 ns and never again, and PRESET never rose. Reproduced on the
errors deck at tt, 60 ns (build/exp/cap10p, not committed): at 10 ps PD_A left 1.2 V at
10.54 ns, one clock edge early, and PRESET stayed low; at 20 ps both behaved.

Cause: the adc_bridge of benches/cosim/papcal_seq.inc sliced its inputs with a band, in_low
vdd/2 and in_high vdd/2 + 1 uV. An input inside the band is an X. With the 10 ps cap a time
point fell inside the band on some CLK rises (the Icarus record of the cosimulated netlist
showed din[4], CLK, as x for 10 ps at 2.515, 6.516, 8.515 and 10.515 ns, and RST_N as x at
5.016 ns). A clock edge through x turned the synchroniser's flops to x in the kit's Verilog
models; the dac_bridge drove x as vdd/2, which the deck read as low. At 20 ps no time point
happened to land in the band, so the fault hid.

Fix: in_low = in_high = vdd/2, no band; the same 10 ps run then showed no x on any input
(build/exp/cap10q). The comment that called the band a guard against x was wrong: a band makes
x, it does not stop it.
