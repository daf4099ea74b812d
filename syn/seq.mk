# papcal_seq: synthesis, SPICE netlist, static timing and the logic bench.
# Lines for the project Makefile (include syn/seq.mk); run from the project's root.
SEQ_SC  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB := $(SEQ_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_GL  := build/seq/papcal_seq_gl.v

$(SEQ_GL): rtl/papcal_seq.sv rtl/papcal_cg.sv syn/papcal_seq.ys
	mkdir -p build/seq
	ln -sf $(SEQ_LIB) build/seq/stdcell_typ.lib
	yosys -q -l build/seq/yosys.log syn/papcal_seq.ys

cells/papcal_seq.sp: $(SEQ_GL) syn/seq_netlist.tcl
	tclsh syn/seq_netlist.tcl $(SEQ_GL) $(SEQ_SC)/spice/sg13g2_stdcell.spice $@

.PHONY: seq-netlist seq-sta seq-test
seq-netlist: cells/papcal_seq.sp

seq-sta: $(SEQ_GL)
	@for c in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do \
	  LIB=$(SEQ_SC)/lib/sg13g2_stdcell_$$c.lib NETLIST=$(SEQ_GL) SDF= \
	    sta -no_splash -exit syn/papcal_seq_sta.tcl > build/seq/sta_$$c.log 2>&1 || exit 1; \
	  echo "$$c: $$(grep _slack_ns build/seq/sta_$$c.log | tr '\n' ' ')"; \
	done

seq-test:
	tests/seq/run.sh
