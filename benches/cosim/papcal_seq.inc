* ----------------------------------------------------------------------------------------------
* papcal_seq.inc: the synthesised sequencer in d_cosim
* ----------------------------------------------------------------------------------------------
* Bench equipment for the whole-circuit benches; same ports as papcal_seq. Built by `make cosim`
* into build/seq/papcal_seq_cosim.vvp from the gate-level netlist and the kit's cell models.
* The gate-level netlist is compiled without SDF, so its cells switch in zero time: the clock gate's
* delay is not in these benches (the delay bench has the kit's transistor cells for it).
* Delays: bridges 1 ps, d_cosim 10 ps (XSPICE defaults to 1 ns, which would shift every edge).
* Bridges: inputs sliced at vdd/2 with no band, outputs driven rail to rail with 30 ps edges.
* A band gives an X: a time point landing inside the old 1 uV band (with the step capped at 10 ps)
* put an X on CLK, and the kit's flop models turned the synchroniser to X (doc/notes/bench-cosim-x-clock.md).
* XSPICE limits a code model's analog input to 25 % (at least 0.1 V) of change a Newton iteration
* and counts each limited iteration as not converged without naming a node. The bridges' inputs
* only make events, so the limit is set out of reach.
.option convstep=1e3 convabsstep=1e3
.subckt papcal_seq_dig CLK PD RST_N CAL_REQ DEC PD_A CLKEN PRESET CAL GEAR READY CAL_ERR VDD VSS
Ain [CLK PD RST_N CAL_REQ DEC] [dclk dpd drst dreq ddec] seq_adc
Aseq [dclk dpd drst dreq ddec] [dpda dclken dpre dcal dgear drdy derr] seq_dig
Aout [dpda dclken dpre dcal dgear drdy derr] [PD_A CLKEN PRESET CAL GEAR READY CAL_ERR] seq_dac
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p input_load=1f)
.model seq_dig d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/seq/papcal_seq_cosim.vvp"]
.ends papcal_seq_dig
