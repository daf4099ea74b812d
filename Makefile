# ----------------------------------------------------------------------------------------------
# Makefile: papcal targets, run from the project's root
# ----------------------------------------------------------------------------------------------
# Simulations go through `signoff sim` (the kit's corners and models); `make test` is what CI runs.
CORNER ?= tt
SC     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
COSIM  := build/seq/papcal_seq_cosim.vvp

include syn/seq.mk

.PHONY: sim wake test cosim tcl-test signoff layout model offset-hist

# The whole-circuit benches simulate the synthesised sequencer in ngspice's d_cosim (Icarus).
$(COSIM): $(SEQ_GL) benches/cosim/papcal_seq_cosim.v
	iverilog -g2012 -gspecify -o $@ benches/cosim/papcal_seq_cosim.v $(SEQ_GL) \
	  $(SC)/verilog/sg13g2_stdcell.v $(SC)/verilog/sg13g2_udp.v 2> build/seq/cosim.log \
	  || { grep -iv warn build/seq/cosim.log; exit 1; }

cosim: $(COSIM)

# whole slicer: wake, calibration, PRBS7 at +-10 mV, 500 MHz
sim: $(COSIM)
	signoff sim signoff/papcal.toml errors --corner $(CORNER)

# PD falls, calibration runs, READY rises (and two refreshes)
wake: $(COSIM)
	signoff sim signoff/papcal.toml wake --corner $(CORNER)

tcl-test:
	tclsh tests/all.tcl

# everything CI runs: the Tcl measurement scripts' tests, the sequencer's bench, and sign-off
# (SIGNOFF OPEN is the verdict while rows stay in signoff/pending; SIGNOFF FAIL fails the target)
test: $(COSIM) layout
	tclsh tests/all.tcl
	bash tests/seq/run.sh
	signoff run signoff/papcal_core.toml
	signoff run signoff/papcal.toml
	@echo "== signoff/pending (not met yet, or not built yet)"
	@grep -vE '^\s*(#|$$)' signoff/pending

# the drawn core: GDS into build/ (never committed), then the project's LU.b and M1.e/M2.e measure
layout:
	@mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/papcal_core.py -rd out=build/papcal_core.gds
	$${PYTHON_EXE:-python3} layout/rules.py build/papcal_core.gds

# not built yet: listed in signoff/pending
model offset-hist:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
