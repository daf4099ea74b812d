# The whole-circuit benches cannot carry the sequencer as transistors

Seen: with papcal_seq on the kit's transistor cells (1316 devices) a 109 ns run of the delay
bench took 775 s at tt; ngspice's own accounting (`rusage all`) gave 8.3 ms of device loading per
Newton iteration, about 30 minutes of simulation per microsecond of a wake. The wake bench alone is
1.75 us at three corners.

Cause: each PSP device costs about 6 us to load an iteration, and the 25 flops hold 800 of the
sequencer's devices; the analog blocks hold about 250.

Fix: the whole-circuit benches (wake, errors, power, pd, drift) simulate the same synthesised
netlist (Yosys onto sg13g2_stdcell) in ngspice's d_cosim with Icarus and the kit's Verilog cell
models (benches/cosim/); the transistor cells stay in benches/seq_gates.sp and in the delay bench's
clock gate. The plan asks for the wake and agreement benches on transistor cells: that item stays
open in signoff/pending.
Met on the way: d_cosim's and the bridges' default delay is 1 ns (CLKL came 1 ns late and the
slicer answered a cycle late); the first node listed on an XSPICE vector is the Verilog vector's
top bit; only one co-simulation runs in one ngspice process (a second instance, or a second run
after `reset`, gets no ports); a bridge with a threshold band lets a slow DOUT edge put X into the
toggle counter, which spread to every output.
